ser84 testbench
* ---------------------------------------------------------------
* ser84_tb.sp : 8:4 serialiser on PRBS7 words, with setup sweep
* ---------------------------------------------------------------
.include header.spice
.include spice/dff_ret.sp
.include spice/mux2.sp
.include spice/ser84.sp

.param tlaunch=100p

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* 2 GHz clock, rises at 207.5 ps + k 500 ps
Vck2  cks  0 PULSE(0 {vdd} 200p 15p 15p 235p 500p)
Vck2b cksb 0 PULSE({vdd} 0 200p 15p 15p 235p 500p)
Rck2  cks  ck2  100
Rck2b cksb ck2b 100

* PRBS7 words, LSB first, launched tlaunch after each ck2 rise
Vd0 ds0 0 PWL(0 0 200p 0 215p {vdd} 700p {vdd} 715p 0 2200p 0 2215p {vdd} 2700p {vdd} 2715p 0 3200p 0 3215p {vdd} 4200p {vdd} 4215p 0 5200p 0 5215p {vdd}) td={tlaunch}
Vd1 ds1 0 PWL(0 0 200p 0 215p {vdd} 700p {vdd} 715p 0 1700p 0 1715p {vdd} 4200p {vdd} 4215p 0 4700p 0 4715p {vdd} 5200p {vdd} 5215p 0) td={tlaunch}
Vd2 ds2 0 PWL(0 0 200p 0 215p {vdd} 700p {vdd} 715p 0 2200p 0 2215p {vdd} 2700p {vdd} 2715p 0 3700p 0 3715p {vdd} 4200p {vdd} 4215p 0 5200p 0 5215p {vdd}) td={tlaunch}
Vd3 ds3 0 PWL(0 0 200p 0 215p {vdd} 700p {vdd} 715p 0 1200p 0 1215p {vdd} 2200p {vdd} 2215p 0 2700p 0 2715p {vdd} 4700p {vdd} 4715p 0 5200p 0 5215p {vdd}) td={tlaunch}
Vd4 ds4 0 PWL(0 0 200p 0 215p {vdd} 700p {vdd} 715p 0 1200p 0 1215p {vdd} 1700p {vdd} 1715p 0 2700p 0 2715p {vdd} 3200p {vdd} 3215p 0 3700p 0 3715p {vdd} 5200p {vdd} 5215p 0 5700p 0 5715p {vdd}) td={tlaunch}
Vd5 ds5 0 PWL(0 0 200p 0 215p {vdd} 1200p {vdd} 1215p 0 2200p 0 2215p {vdd} 2700p {vdd} 2715p 0 3200p 0 3215p {vdd} 3700p {vdd} 3715p 0 4200p 0 4215p {vdd} 4700p {vdd} 4715p 0 5200p 0 5215p {vdd}) td={tlaunch}
Vd6 ds6 0 PWL(0 0 200p 0 215p {vdd} 700p {vdd} 715p 0 3700p 0 3715p {vdd} 4200p {vdd} 4215p 0) td={tlaunch}
Vd7 ds7 0 PWL(0 0 1700p 0 1715p {vdd} 2200p {vdd} 2215p 0 2700p 0 2715p {vdd} 3200p {vdd} 3215p 0 4700p 0 4715p {vdd}) td={tlaunch}
Rd0 ds0 d0 100
Rd1 ds1 d1 100
Rd2 ds2 d2 100
Rd3 ds3 d3 100
Rd4 ds4 d4 100
Rd5 ds5 d5 100
Rd6 ds6 d6 100
Rd7 ds7 d7 100

* device under test and first-rank load
Xdut d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b q0 q1 q2 q3 vdd vss ser84
Cl0 q0 0 2f
Cl1 q1 0 2f
Cl2 q2 0 2f
Cl3 q3 0 2f

* Shunt every node with 1 Gohm so that the operating point converges at
* ss_cold, where the held dynamic nodes of dff_ret see almost no leakage.
.option rshunt=1e9
.tran 0.5p 6.4n 0 1p

.control
* PRBS7 (x^7 + x^6 + 1, seed all ones), serial order
compose prbs values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1
let nwin   = 22
let nbits  = nwin*4
let lo_ok  = 100e-12
let hi_bad = 260e-12
let trial  = 0

* results kept outside the run plots
let nominal_errors = -1
let nominal_margin = -1
let rise_sum   = 0
let rise_count = 0
let fall_sum   = 0
let fall_count = 0
let tcq_min    = 1
let tcq_max    = 0
let ck2_load_ff  = 0
let ck2b_load_ff = 0
let points     = 0
let errors     = 0
let margin     = 0

while trial < 10

  * trial 0 nominal, 1 upper bound, then bisection
  if trial = 0
    let tl = 100e-12
  end
  if trial = 1
    let tl = hi_bad
  end
  if trial > 1
    let tl = (lo_ok + hi_bad)/2
  end
  alterparam tlaunch = $&tl
  reset
  let points = 0
  run
  let points = length(time)

  * A run that stopped early counts every bit as wrong.
  let errors = nbits
  let margin = -1
  if points > 1000
    let vh = v(vdd)[0]/2

    * bit check in q order, every window from 80 ps after its edge
    let errors = 0
    let margin = 1
    let j = 0
    while j < nwin
      let te = 707.5e-12 + 250e-12*j
      let i = 0
      foreach node q0 q1 q2 q3
        let n = 4*j + i
        let t1 = te + 80e-12
        let t2 = te + 255e-12
        if prbs[n+4] = prbs[n]
          let t2 = te + 330e-12
        end
        if prbs[n] = 1
          let qlevel = -1
          meas tran qlevel min v($node) from=$&t1 to=$&t2 > /dev/null
          let m = qlevel - vh
        else
          let qlevel = 2
          meas tran qlevel max v($node) from=$&t1 to=$&t2 > /dev/null
          let m = vh - qlevel
        end
        if m < 0
          let errors = errors + 1
        end
        if m < margin
          let margin = m
        end
        let i = i + 1
      end
      let j = j + 1
    end

    * clock to q on every data change
    if trial = 0
      meas tran ck2_charge  integ i(Vck2)  from=2200e-12 to=2440e-12 > /dev/null
      meas tran ck2b_charge integ i(Vck2b) from=2450e-12 to=2690e-12 > /dev/null
      let ck2_load_ff  = -1e15*ck2_charge/v(vdd)[0]
      let ck2b_load_ff = -1e15*ck2b_charge/v(vdd)[0]
      let j = 1
      while j < nwin
        let te = 707.5e-12 + 250e-12*j
        let tdl = te - 30e-12
        let i = 0
        foreach node q0 q1 q2 q3
          let n = 4*j + i
          if prbs[n] <> prbs[n-4]
            let tcq = -1
            meas tran tcq trig v(ck2) val=$&vh td=$&tdl cross=1 targ v($node) val=$&vh td=$&tdl cross=1 > /dev/null
            if tcq > 125e-12
              let tcq = -1
            end
            if tcq > 0
              if j % 2 = 0
                let rise_sum = rise_sum + tcq
                let rise_count = rise_count + 1
              else
                let fall_sum = fall_sum + tcq
                let fall_count = fall_count + 1
              end
              if tcq < tcq_min
                let tcq_min = tcq
              end
              if tcq > tcq_max
                let tcq_max = tcq
              end
            end
          end
          let i = i + 1
        end
        let j = j + 1
      end
    end
  end
  if trial = 0
    let nominal_errors = errors
    let nominal_margin = margin
  end

  * setup bisection on the launch time
  if trial = 1
    if errors = 0
      echo "upper launch bound passed, setup margin is a lower bound"
      let lo_ok = hi_bad
      let trial = 10
    end
  end
  if trial > 1
    if errors = 0
      let lo_ok = tl
    else
      let hi_bad = tl
    end
  end
  let trial = trial + 1
end

* report
let tcq_rise_ps   = 1e12*rise_sum/rise_count
let tcq_fall_ps   = 1e12*fall_sum/fall_count
let tcq_min_ps    = 1e12*tcq_min
let tcq_max_ps    = 1e12*tcq_max
let latency_ps    = 250 + tcq_rise_ps
let setup_margin_ps = 1e12*(lo_ok - 100e-12)
let capture_setup_ps = 1e12*(250e-12 - lo_ok)
let bits          = nbits
let q_margin_mv   = 1e3*nominal_margin
echo "tcq_rise_ps = $&tcq_rise_ps"
echo "tcq_fall_ps = $&tcq_fall_ps"
echo "tcq_min_ps = $&tcq_min_ps"
echo "tcq_max_ps = $&tcq_max_ps"
echo "latency_ps = $&latency_ps"
echo "setup_margin_ps = $&setup_margin_ps"
echo "capture_setup_ps = $&capture_setup_ps"
echo "q_margin_mv = $&q_margin_mv"
echo "ck2_load_ff = $&ck2_load_ff"
echo "ck2b_load_ff = $&ck2b_load_ff"
echo "bits = $&bits"
echo "bit_errors = $&nominal_errors"
.endc
.end
