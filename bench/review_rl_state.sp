review_rl_state : driver output impedance and return loss on a steady bit
* ---------------------------------------------------------------
* review_rl_state.sp : output impedance in the de-emphasised state
* ---------------------------------------------------------------
.include header.spice
.include spice/tapsel.sp
.include spice/predrv.sp
.include spice/sst_leg.sp
.include spice/drv_side.sp
.include spice/pad.sp
.include spice/decap.sp

* ---- supply -------------------------------------------------------
Vdd      vdd  0 {vdd}
Lpkg     vdd  vpk 0.3n
Rpkg     vpk  vddd 0.5
Xdecap   vddd 0 decap

* ---- static data --------------------------------------------------
* 200 ohm stands in for the mux41 output that drives each input.
Vmain    smain 0 {vdd}
Vpost    spost 0 0
Rmain0   smain main0 200
Rmain1   smain main1 200
Rmain2   smain main2 200
Rmain3   smain main3 200
Rpost0   spost post0 200
Rpost1   spost post1 200
Rpost2   spost post2 200
Rpost3   spost post3 200

* ---- static codes -------------------------------------------------
Vsel     sel   0 0
Vselb    selb  0 {vdd}
Vpc0     pcb0  0 0
Vpc1     pcb1  0 0
Vpc2     pcb2  0 0
Vpc3     pcb3  0 0
Vpc4     pcb4  0 0
Vpc5     pcb5  0 0
Vpc6     pcb6  0 0
Vnc0     nc0   0 0
Vnc1     nc1   0 0
Vnc2     nc2   0 0
Vnc3     nc3   0 0
Vnc4     nc4   0 0
Vnc5     nc5   0 0
Vnc6     nc6   0 0
Vhigh    high  0 {vdd}

* ---- driver, pad and far end --------------------------------------
* Release code 3 on every group. It loads only the first pre-driver
* stage, which is static here.
Xside    main0 main1 main2 main3 post0 post1 post2 post3
+ sel sel sel sel sel sel sel sel selb selb selb selb selb selb selb selb
+ pcb0 pcb1 pcb2 pcb3 pcb4 pcb5 pcb6 nc0 nc1 nc2 nc3 nc4 nc5 nc6
+ high high high high high high high high vddd vddd vddd vddd pad vddd 0 drv_side
Xpad     pad 0 pad
Vcm      cm   0 {vdd/2}
Rterm    pad  cm 50
Iac      0 pad dc 0 ac 1

.option rshunt=1e9

.control
op
setplot const
let vsup = op1.v(vdd)
let half = vsup/2

* ---- pull-up code nearest 50 ohm ----------------------------------
* Successive approximation on a steady 1 at FFE code 0, impedance from
* the on-die rail to the pad at the DC output level.
let code = 0
let k = 6
while k >= 0
  let trial = code + 2^k
  let j = 0
  while j < 7
    let bit = floor(trial/(2^j)) - 2*floor(trial/(2^(j + 1)))
    let level = vsup*(1 - bit)
    alter vpc$&j dc = $&level
    let j = j + 1
  end
  op
  let zpu = (v(vddd) - v(pad))/((v(pad) - half)/50)
  if zpu >= 50
    let code = trial
  end
  destroy
  setplot const
  let k = k - 1
end
let pcode = code
let zlist = vector(2)
let m = 0
while m < 2
  let trial = pcode + m
  let j = 0
  while j < 7
    let bit = floor(trial/(2^j)) - 2*floor(trial/(2^(j + 1)))
    let level = vsup*(1 - bit)
    alter vpc$&j dc = $&level
    let j = j + 1
  end
  op
  let zlist[m] = (v(vddd) - v(pad))/((v(pad) - half)/50)
  destroy
  setplot const
  let m = m + 1
end
if abs(zlist[1] - 50) < abs(zlist[0] - 50)
  let pcode = pcode + 1
end
let j = 0
while j < 7
  let bit = floor(pcode/(2^j)) - 2*floor(pcode/(2^(j + 1)))
  let level = vsup*(1 - bit)
  alter vpc$&j dc = $&level
  let j = j + 1
end

* ---- pull-down code nearest 50 ohm --------------------------------
alter vmain dc = 0
let code = 0
let k = 6
while k >= 0
  let trial = code + 2^k
  let j = 0
  while j < 7
    let bit = floor(trial/(2^j)) - 2*floor(trial/(2^(j + 1)))
    let level = vsup*bit
    alter vnc$&j dc = $&level
    let j = j + 1
  end
  op
  let zpd = v(pad)/((half - v(pad))/50)
  if zpd >= 50
    let code = trial
  end
  destroy
  setplot const
  let k = k - 1
end
let ncode = code
let m = 0
while m < 2
  let trial = ncode + m
  let j = 0
  while j < 7
    let bit = floor(trial/(2^j)) - 2*floor(trial/(2^(j + 1)))
    let level = vsup*bit
    alter vnc$&j dc = $&level
    let j = j + 1
  end
  op
  let zlist[m] = v(pad)/((half - v(pad))/50)
  destroy
  setplot const
  let m = m + 1
end
if abs(zlist[1] - 50) < abs(zlist[0] - 50)
  let ncode = ncode + 1
end
let j = 0
while j < 7
  let bit = floor(ncode/(2^j)) - 2*floor(ncode/(2^(j + 1)))
  let level = vsup*bit
  alter vnc$&j dc = $&level
  let j = j + 1
end
print pcode ncode

* ---- steady bits at FFE code 0 and 8 ------------------------------
* State s: bit 0 is the data bit, bit 1 selects code 8. The post input
* carries the inverse of the previous bit, so on a steady bit it is the
* inverse of main. The 50 ohm far end is taken off the pad admittance.
setplot const
let vpad_state = vector(4)
let zlo_state = vector(4)
let zhi_state = vector(4)
let rl_state = vector(4)
let s = 0
while s < 4
  let data = s - 2*floor(s/2)
  let ffe = floor(s/2)
  let level = vsup*data
  alter vmain dc = $&level
  let level = vsup*(1 - data)
  alter vpost dc = $&level
  let level = vsup*ffe
  alter vsel dc = $&level
  let level = vsup*(1 - ffe)
  alter vselb dc = $&level
  op
  let vpad_state[s] = v(pad)
  destroy
  setplot const
  ac lin 1 10meg 10meg
  let zse = 1/(1/v(pad) - 1/50)
  let zlo_state[s] = mag(zse)
  destroy
  setplot const
  ac lin 1 8g 8g
  let zse = 1/(1/v(pad) - 1/50)
  let gamma = (2*zse - 100)/(2*zse + 100)
  let zhi_state[s] = mag(zse)
  let rl_state[s] = -20*log10(mag(gamma))
  destroy
  setplot const
  let s = s + 1
end

* ---- results ------------------------------------------------------
let vpad_code0_one = vpad_state[1]
let vpad_code0_zero = vpad_state[0]
let vpad_code8_one = vpad_state[3]
let vpad_code8_zero = vpad_state[2]
let vpad_code8_one_rel = vpad_state[3]/vsup
let z10m_code0_one_ohm = zlo_state[1]
let z10m_code0_zero_ohm = zlo_state[0]
let z10m_code8_one_ohm = zlo_state[3]
let z10m_code8_zero_ohm = zlo_state[2]
let z8g_code0_one_ohm = zhi_state[1]
let z8g_code0_zero_ohm = zhi_state[0]
let z8g_code8_one_ohm = zhi_state[3]
let z8g_code8_zero_ohm = zhi_state[2]
let rl8g_code0_one_db = rl_state[1]
let rl8g_code0_zero_db = rl_state[0]
let rl8g_code8_one_db = rl_state[3]
let rl8g_code8_zero_db = rl_state[2]
print vpad_code0_one vpad_code0_zero vpad_code8_one vpad_code8_zero vpad_code8_one_rel
print z10m_code0_one_ohm z10m_code0_zero_ohm z10m_code8_one_ohm z10m_code8_zero_ohm
print z8g_code0_one_ohm z8g_code0_zero_ohm z8g_code8_one_ohm z8g_code8_zero_ohm
print rl8g_code0_one_db rl8g_code0_zero_db rl8g_code8_one_db rl8g_code8_zero_db
.endc
.end
