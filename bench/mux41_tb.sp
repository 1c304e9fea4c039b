mux41_tb : mux41 with four 4 Gb/s streams and bench phases
* ---------------------------------------------------------------
* mux41_tb.sp : mux41 bench, bit order, margins, edges and jitter
* ---------------------------------------------------------------
.include header.spice
.include spice/dff_ret.sp
.include spice/qwin.sp
.include spice/qmux.sp
.include spice/mux41.sp
.include spice/tapsel.sp
.include spice/predrv.sp
.include spice/ibal.sp

* ===============================================================
* settings
* ===============================================================
* ph0 rises (50 %) at t0 = 100 ps. Word w of the streams changes at
* t0 + 250 ps * w + delta_ps. The serial order is d0, d1, d2, d3 of word 0,
* then word 1, so bit n sits in stream n mod 4 of word n div 4.
.param delta_ps = 40
.param tedge    = 15p
.param rclock   = 100
.param rdata    = 1k

Vsup vdd 0 {vdd}

* ===============================================================
* phases through 100 ohm
* ===============================================================
* Every phase starts in its running state at t = 0 (ph1 and ph2 high), so
* one qmux window is already on. Edges are 15 ps from 0 to 100 %, so each
* 50 % point sits tedge/2 after its td.
Vck0  ckin0  0 PULSE(0     {vdd} {100p-tedge/2}  {tedge} {tedge} {125p-tedge} 250p)
Vck1  ckin1  0 PULSE({vdd} 0     {37.5p-tedge/2} {tedge} {tedge} {125p-tedge} 250p)
Vck2  ckin2  0 PULSE({vdd} 0     {100p-tedge/2}  {tedge} {tedge} {125p-tedge} 250p)
Vck3  ckin3  0 PULSE(0     {vdd} {37.5p-tedge/2} {tedge} {tedge} {125p-tedge} 250p)
Vckb0 ckinb0 0 PULSE({vdd} 0     {100p-tedge/2}  {tedge} {tedge} {125p-tedge} 250p)
Vckb1 ckinb1 0 PULSE(0     {vdd} {37.5p-tedge/2} {tedge} {tedge} {125p-tedge} 250p)
Vckb2 ckinb2 0 PULSE(0     {vdd} {100p-tedge/2}  {tedge} {tedge} {125p-tedge} 250p)
Vckb3 ckinb3 0 PULSE({vdd} 0     {37.5p-tedge/2} {tedge} {tedge} {125p-tedge} 250p)
Rck0  ckin0  ph0  {rclock}
Rck1  ckin1  ph1  {rclock}
Rck2  ckin2  ph2  {rclock}
Rck3  ckin3  ph3  {rclock}
Rckb0 ckinb0 phb0 {rclock}
Rckb1 ckinb1 phb1 {rclock}
Rckb2 ckinb2 phb2 {rclock}
Rckb3 ckinb3 phb3 {rclock}

* ===============================================================
* data streams through 1 kohm
* ===============================================================
* Three preamble words (0000, 1111, 0000) give known edges for the
* margin measurements, followed by 128 bits of PRBS7 (the seven ones of
* the seed first).
Vsrc0 src0 0 PWL(
+      0 0        340p 0        360p {vdd}    590p {vdd}    610p 0        840p 0
+   860p {vdd}   1340p {vdd}   1360p 0       2090p 0       2110p {vdd}   2340p {vdd}
+  2360p 0       2840p 0       2860p {vdd}   3090p {vdd}   3110p 0       3590p 0
+  3610p {vdd}   4090p {vdd}   4110p 0       4340p 0       4360p {vdd}   4840p {vdd}
+  4860p 0       5090p 0       5110p {vdd}   5340p {vdd}   5360p 0       5590p 0
+  5610p {vdd}   6090p {vdd}   6110p 0       6340p 0       6360p {vdd}   7340p {vdd}
+  7360p 0       7590p 0       7610p {vdd}   8090p {vdd}   8110p 0
+ ) td={delta_ps*1p}
Vsrc1 src1 0 PWL(
+      0 0        340p 0        360p {vdd}    590p {vdd}    610p 0        840p 0
+   860p {vdd}   1340p {vdd}   1360p 0       1590p 0       1610p {vdd}   1840p {vdd}
+  1860p 0       2340p 0       2360p {vdd}   2590p {vdd}   2610p 0       2840p 0
+  2860p {vdd}   3590p {vdd}   3610p 0       3840p 0       3860p {vdd}   4590p {vdd}
+  4610p 0       5090p 0       5110p {vdd}   5590p {vdd}   5610p 0       6090p 0
+  6110p {vdd}   6340p {vdd}   6360p 0       6590p 0       6610p {vdd}   6840p {vdd}
+  6860p 0       7090p 0       7110p {vdd}   7340p {vdd}   7360p 0       7590p 0
+  7610p {vdd}
+ ) td={delta_ps*1p}
Vsrc2 src2 0 PWL(
+      0 0        340p 0        360p {vdd}    590p {vdd}    610p 0        840p 0
+   860p {vdd}   1340p {vdd}   1360p 0       2840p 0       2860p {vdd}   3090p {vdd}
+  3110p 0       4340p 0       4360p {vdd}   4840p {vdd}   4860p 0       5840p 0
+  5860p {vdd}   6090p {vdd}   6110p 0       6340p 0       6360p {vdd}   6590p {vdd}
+  6610p 0       7340p 0       7360p {vdd}   8340p {vdd}   8360p 0
+ ) td={delta_ps*1p}
Vsrc3 src3 0 PWL(
+      0 0        340p 0        360p {vdd}    590p {vdd}    610p 0        840p 0
+   860p {vdd}   1090p {vdd}   1110p 0       1840p 0       1860p {vdd}   2090p {vdd}
+  2110p 0       2340p 0       2360p {vdd}   2840p {vdd}   2860p 0       3340p 0
+  3360p {vdd}   4090p {vdd}   4110p 0       4340p 0       4360p {vdd}   4590p {vdd}
+  4610p 0       4840p 0       4860p {vdd}   5090p {vdd}   5110p 0       5590p 0
+  5610p {vdd}   6840p {vdd}   6860p 0       7090p 0       7110p {vdd}   7340p {vdd}
+  7360p 0       8340p 0       8360p {vdd}
+ ) td={delta_ps*1p}
Rd0 src0 d0 {rdata}
Rd1 src1 d1 {rdata}
Rd2 src2 d2 {rdata}
Rd3 src3 d3 {rdata}

* ===============================================================
* device under test
* ===============================================================
Xdut d0 d1 d2 d3 ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3
+ dm dmb dp dpb dn2 dn2b vdd 0 mux41

* ===============================================================
* loads as in the lane
* ===============================================================
* One driver side: a main tapsel and two FFE tapsels in each of the four
* groups, each into its pre-driver. FFE code 8 puts every FFE leg on the
* post tap, so main reaches four pre-drivers and post eight, and each sees
* the other tapsels' off pass gates.
*
* Every release switch is held on. With a switch off its load node floats,
* and the operating point failed at ff_hot. The release load sits behind
* the pre-driver's first stage, so dm and dp see the same input either way.
.subckt side main post vdd vss
Xm0 main post vss vdd m0 vdd vss tapsel
Xa0 main post vdd vss a0 vdd vss tapsel
Xb0 main post vdd vss b0 vdd vss tapsel
Xm1 main post vss vdd m1 vdd vss tapsel
Xa1 main post vdd vss a1 vdd vss tapsel
Xb1 main post vdd vss b1 vdd vss tapsel
Xm2 main post vss vdd m2 vdd vss tapsel
Xa2 main post vdd vss a2 vdd vss tapsel
Xb2 main post vdd vss b2 vdd vss tapsel
Xm3 main post vss vdd m3 vdd vss tapsel
Xa3 main post vdd vss a3 vdd vss tapsel
Xb3 main post vdd vss b3 vdd vss tapsel
Xpm0 m0 vdd vdd pm0 vdd vdd vdd vss predrv nmid=6 pmid=6 nout=24 pout=24
Xpa0 a0 vdd vdd pa0 vdd vdd vdd vss predrv nmid=2 pmid=2 nout=4  pout=4
Xpb0 b0 vdd vdd pb0 vdd vdd vdd vss predrv nmid=1 pmid=1 nout=2  pout=2
Xpm1 m1 vdd vdd pm1 vdd vdd vdd vss predrv nmid=6 pmid=6 nout=24 pout=24
Xpa1 a1 vdd vdd pa1 vdd vdd vdd vss predrv nmid=2 pmid=2 nout=4  pout=4
Xpb1 b1 vdd vdd pb1 vdd vdd vdd vss predrv nmid=1 pmid=1 nout=2  pout=2
Xpm2 m2 vdd vdd pm2 vdd vdd vdd vss predrv nmid=6 pmid=6 nout=24 pout=24
Xpa2 a2 vdd vdd pa2 vdd vdd vdd vss predrv nmid=2 pmid=2 nout=4  pout=4
Xpb2 b2 vdd vdd pb2 vdd vdd vdd vss predrv nmid=1 pmid=1 nout=2  pout=2
Xpm3 m3 vdd vdd pm3 vdd vdd vdd vss predrv nmid=6 pmid=6 nout=24 pout=24
Xpa3 a3 vdd vdd pa3 vdd vdd vdd vss predrv nmid=2 pmid=2 nout=4  pout=4
Xpb3 b3 vdd vdd pb3 vdd vdd vdd vss predrv nmid=1 pmid=1 nout=2  pout=2
.ends side

* pad p takes dm and dpb, pad n dmb and dp
XsideP dm  dpb vdd 0 side
XsideN dmb dp  vdd 0 side

* ibal on every output but dn2b, codes off; its decode still switches
Xibal dm dmb dp dpb dn2 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 vdd 0 ibal

* The held nodes of the dynamic flops have no DC path. The operating point
* needs a 1 Gohm shunt on every node (10 Gohm still fails at ss_hot).
.option rshunt=1e9

.tran 1p 9.5n 0 1p

.control
set wr_singlescale
set wr_vecnames
compose bits values
+ 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0
+ 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1
+ 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1
+ 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1
let nbits = length(bits)
let ui    = 62.5p
let t0    = 100p
let tstep = 1p

foreach delta 40 20 70
  alterparam delta_ps = $delta
  reset
  tran 1p 9.5n 0 1p

  * Every measured time is preset to -1 s before its meas. A failed meas
  * keeps that value, which marks the whole set of margins invalid.
  let valid = 1
  let vsup  = 0
  meas tran vsup find v(vdd) at=1n > /dev/null
  let half = vsup/2
  if vsup le 0
    let valid = 0
  end

  * ===========================================================
  * capture margins
  * ===========================================================
  * Word 1 (1111) rises and word 2 (0000) falls on every stream. Streams 1
  * to 3 are caught on ph3 by rank 1 and then on ph_i by rank 2, stream 0
  * on ph0 by s0 alone. The first capture's margins print as r1, the
  * rank 1 to rank 2 transfer as r2.
  let tph3a = -1
  let tph3b = -1
  let tfrom = t0 + 250p
  meas tran tph3a when v(ph3)=$&half rise=1 from=$&tfrom > /dev/null
  let tfrom = tph3a + 200p
  meas tran tph3b when v(ph3)=$&half rise=1 from=$&tfrom > /dev/null
  let r1setup = 1
  let r1hold  = 1
  let r2setup = 1
  let r2hold  = 1
  let qsetup  = 1
  let qhold   = 1
  let tcq1    = 0
  let tcq2    = 0
  foreach i 0 1 2 3
    let tda   = -1
    let tdb   = -1
    let tra   = 1
    let trb   = 1
    let tck   = -1
    let tsa   = -1
    let tdt   = -1
    let tdc   = -1
    let topen = -1
    let topnb = -1
    let tshut = -1
    let tshtb = -1
    let tdn   = -1
    let tfrom = t0 + 250p
    meas tran tda when v(d$i)=$&half cross=1 from=$&tfrom > /dev/null
    let tfrom = t0 + 500p
    meas tran tdb when v(d$i)=$&half cross=1 from=$&tfrom > /dev/null

    * first capture, then rank 2 on ph_i (s3 on the next ph3 edge)
    if $i eq 0
      let tfrom = tph3a + 10p
      meas tran tck when v(ph0)=$&half rise=1 from=$&tfrom > /dev/null
      let r1setup = min(r1setup, tck - tda)
      let r1hold  = min(r1hold,  tdb - tck)
    else
      let r1setup = min(r1setup, tph3a - tda)
      let r1hold  = min(r1hold,  tdb - tph3a)
      let tra = -1
      let trb = -1
      meas tran tra when v(xdut.r$i)=$&half cross=1 from=$&tph3a > /dev/null
      meas tran trb when v(xdut.r$i)=$&half cross=1 from=$&tph3b > /dev/null
      let tcq1 = max(tcq1, tra - tph3a)
      if $i eq 3
        let tck = tph3b
      else
        let tfrom = tph3a + 10p
        meas tran tck when v(ph$i)=$&half rise=1 from=$&tfrom > /dev/null
      end
      let r2setup = min(r2setup, tck - tra)
      let r2hold  = min(r2hold,  trb - tck)
    end
    meas tran tsa when v(xdut.s$i)=$&half cross=1 from=$&tck > /dev/null
    let tcq2 = max(tcq2, tsa - tck)

    * Stream i sits on input i+1 of the dm mux, whose window i+1 opens on
    * ph_i+1, and on input i-1 of the dn2 mux, whose window i-1 closes on
    * ph_i. Setup runs from the later of its two driver nodes to the first
    * window gate edge, hold from the last window gate edge to the first
    * driver node change.
    let next  = ($i + 1) % 4
    let nxt   = $&next
    let prev  = ($i + 3) % 4
    let prv   = $&prev
    meas tran tdt   when v(xdut.xqm.nt$&nxt)=$&half cross=1 from=$&tck > /dev/null
    meas tran tdc   when v(xdut.xqm.nc$&nxt)=$&half cross=1 from=$&tck > /dev/null
    meas tran topen when v(xdut.w$&nxt)=$&half rise=1 from=$&tck > /dev/null
    meas tran topnb when v(xdut.wb$&nxt)=$&half fall=1 from=$&tck > /dev/null
    let qsetup = min(qsetup, min(topen, topnb) - max(tdt, tdc))
    let tfrom = tck - 20p
    meas tran tshut when v(xdut.w$&prv)=$&half fall=1 from=$&tfrom > /dev/null
    meas tran tshtb when v(xdut.wb$&prv)=$&half rise=1 from=$&tfrom > /dev/null
    meas tran tdn   when v(xdut.xqn.nt$&prv)=$&half cross=1 from=$&tck > /dev/null
    let qhold = min(qhold, tdn - max(tshut, tshtb))

    let tmin = min(tph3a, tph3b)
    let tmin = min(tmin, min(tda, tdb))
    let tmin = min(tmin, min(tra, trb))
    let tmin = min(tmin, min(tck, tsa))
    let tmin = min(tmin, min(tdt, tdc))
    let tmin = min(tmin, min(topen, topnb))
    let tmin = min(tmin, min(tshut, tshtb))
    let tmin = min(tmin, tdn)
    if tmin le 0
      let valid = 0
    end
  end
  if valid eq 0
    let r1setup = -1n
    let r1hold  = -1n
    let r2setup = -1n
    let r2hold  = -1n
    let qsetup  = -1n
    let qhold   = -1n
    let tcq1    = 1n
    let tcq2    = 1n
  end
  let r1setup_ps = r1setup/1p
  let r1hold_ps  = r1hold/1p
  let r2setup_ps = r2setup/1p
  let r2hold_ps  = r2hold/1p
  let qsetup_ps  = qsetup/1p
  let qhold_ps   = qhold/1p
  let tcq1_ps    = tcq1/1p
  let tcq2_ps    = tcq2/1p
  echo "r1_setup_ps_d$delta = $&r1setup_ps"
  echo "r1_hold_ps_d$delta = $&r1hold_ps"
  echo "r2_setup_ps_d$delta = $&r2setup_ps"
  echo "r2_hold_ps_d$delta = $&r2hold_ps"
  echo "q_setup_ps_d$delta = $&qsetup_ps"
  echo "q_hold_ps_d$delta = $&qhold_ps"
  echo "tcq1_ps_d$delta = $&tcq1_ps"
  echo "tcq2_ps_d$delta = $&tcq2_ps"

  * ===========================================================
  * dm to dmb, nearest crossings
  * ===========================================================
  * Each dmb crossing is paired with the dm crossing nearest to it, so a
  * runt on either output shows up as a large skew.
  let skew  = 0
  let lo = 0.2*vsup
  let hi = 0.8*vsup
  let k = 1
  while k le 8
    let ta = -1
    let tb = 1
    meas tran ta when v(dm)=$&half cross=$&k from=2n > /dev/null
    let tfrom = ta - 30p
    meas tran tb when v(dmb)=$&half cross=1 from=$&tfrom > /dev/null
    let skew = max(skew, abs(ta - tb))
    let k = k + 1
  end
  let skew_ps = skew/1p
  echo "skew_dm_ps_d$delta = $&skew_ps"

  * ===========================================================
  * 20-80 % edges of dm and of the dm mux's selection nodes
  * ===========================================================
  * Each edge runs from its own 20 % (80 %) crossing to the next 80 % (20 %)
  * crossing, so an edge in flight at 2 ns cannot pair with the next one.
  * A missing crossing or a runt gives 1 s.
  let trise     = 1
  let tfall     = 1
  let selrise   = 0
  let selfall   = 0
  let nodeindex = 0
  foreach node dm xdut.xqm.xt xdut.xqm.xc
    let erise = 0
    let efall = 0
    let k = 1
    while k le 8
      let t1 = -1
      let t2 = -1
      let edge = 1
      meas tran t1 when v($node)=$&lo rise=$&k from=2n > /dev/null
      if t1 gt 0
        meas tran t2 when v($node)=$&hi rise=1 from=$&t1 > /dev/null
        if t2 gt t1
          let edge = t2 - t1
        end
      end
      let erise = max(erise, edge)
      let t1 = -1
      let t2 = -1
      let edge = 1
      meas tran t1 when v($node)=$&hi fall=$&k from=2n > /dev/null
      if t1 gt 0
        meas tran t2 when v($node)=$&lo fall=1 from=$&t1 > /dev/null
        if t2 gt t1
          let edge = t2 - t1
        end
      end
      let efall = max(efall, edge)
      let k = k + 1
    end
    if nodeindex eq 0
      let trise = erise
      let tfall = efall
    else
      let selrise = max(selrise, erise)
      let selfall = max(selfall, efall)
    end
    let nodeindex = nodeindex + 1
  end
  let trise_ps   = trise/1p
  let tfall_ps   = tfall/1p
  let selrise_ps = selrise/1p
  let selfall_ps = selfall/1p
  echo "rise_dm_ps_d$delta = $&trise_ps"
  echo "fall_dm_ps_d$delta = $&tfall_ps"
  echo "rise_sel_ps_d$delta = $&selrise_ps"
  echo "fall_sel_ps_d$delta = $&selfall_ps"

  * dm and dmb for the post script
  wrdata mux41_d{$delta}.txt v(dm) v(dmb) v(vdd)

  * ===========================================================
  * bit check
  * ===========================================================
  * Sample mid-UI after the mux delay, find the dm latency that fits best,
  * then hold dp and dn2 to exactly one and two UI more. Bits are counted
  * as matches, so a sample that cannot be taken counts as a mismatch.
  let tx = -1
  meas tran tx when v(dm)=$&half cross=1 from=2n > /dev/null
  let tq   = (tx - t0) - ui*floor((tx - t0)/ui)
  let toff = tq + ui/2

  * scalars cross into the linearized plot as shell variables
  set halfv = "$&half"
  set toffv = "$&toff"
  set tqv   = "$&tq"
  linearize v(dm) v(dmb) v(dp) v(dpb) v(dn2) v(dn2b)
  let half   = $halfv
  let toff   = $toffv
  let tq     = $tqv
  let nfirst = 4
  let best   = 0
  let lbest  = -1
  let lat = 0
  while lat le 8
    let matches = 0
    let n = nfirst
    while n lt nbits - 2
      let idx = floor((t0 + ui*(n + lat) + toff)/tstep + 0.5)
      if (v(dm)[idx] gt half) eq bits[n]
        let matches = matches + 1
      end
      let n = n + 1
    end
    if matches gt best
      let best  = matches
      let lbest = lat
    end
    let lat = lat + 1
  end

  let mdm  = 0
  let mdmb = 0
  let mdp  = 0
  let mdpb = 0
  let mdn  = 0
  let mdnb = 0
  let n = nfirst
  while n lt nbits
    let idx  = floor((t0 + ui*(n + lbest) + toff)/tstep + 0.5)
    let idx1 = idx + floor(ui/tstep + 0.5)
    let idx2 = idx + floor(2*ui/tstep + 0.5)
    let bit  = bits[n]
    if (v(dm)[idx] gt half) eq bit
      let mdm = mdm + 1
    end
    if (v(dmb)[idx] lt half) eq bit
      let mdmb = mdmb + 1
    end
    if (v(dp)[idx1] gt half) eq bit
      let mdp = mdp + 1
    end
    if (v(dpb)[idx1] lt half) eq bit
      let mdpb = mdpb + 1
    end
    if (v(dn2)[idx2] gt half) eq bit
      let mdn = mdn + 1
    end
    if (v(dn2b)[idx2] lt half) eq bit
      let mdnb = mdnb + 1
    end
    let n = n + 1
  end
  let ncompared = nbits - nfirst
  let edm  = ncompared - mdm
  let edmb = ncompared - mdmb
  let edp  = ncompared - mdp
  let edpb = ncompared - mdpb
  let edn  = ncompared - mdn
  let ednb = ncompared - mdnb

  * horizontal opening, sample phase swept across the UI in 2.5 ps steps
  let open_dm = 0
  let open_dp = 0
  let open_dn = 0
  let phase = 0
  while phase lt ui
    let okm = 1
    let okp = 1
    let okn = 1
    let n = nfirst
    while n lt nbits
      let idx  = floor((t0 + ui*(n + lbest) + tq + phase)/tstep + 0.5)
      let idx1 = idx + floor(ui/tstep + 0.5)
      let idx2 = idx + floor(2*ui/tstep + 0.5)
      if (v(dm)[idx] gt half) ne bits[n]
        let okm = 0
      end
      if (v(dp)[idx1] gt half) ne bits[n]
        let okp = 0
      end
      if (v(dn2)[idx2] gt half) ne bits[n]
        let okn = 0
      end
      let n = n + 1
    end
    let open_dm = open_dm + okm
    let open_dp = open_dp + okp
    let open_dn = open_dn + okn
    let phase = phase + 2.5p
  end
  let open_dm = open_dm*2.5p/ui
  let open_dp = open_dp*2.5p/ui
  let open_dn = open_dn*2.5p/ui

  * latency from the word's input change to the start of its first dm bit
  let latency_ps = (ui*lbest + tq - ($delta)*1p)/1p
  echo "bits_d$delta = $&ncompared"
  echo "mismatch_dm_d$delta = $&edm"
  echo "mismatch_dmb_d$delta = $&edmb"
  echo "mismatch_dp_d$delta = $&edp"
  echo "mismatch_dpb_d$delta = $&edpb"
  echo "mismatch_dn2_d$delta = $&edn"
  echo "mismatch_dn2b_d$delta = $&ednb"
  echo "open_ui_dm_d$delta = $&open_dm"
  echo "open_ui_dp_d$delta = $&open_dp"
  echo "open_ui_dn2_d$delta = $&open_dn"
  echo "latency_ui_d$delta = $&lbest"
  echo "latency_ps_d$delta = $&latency_ps"
end

* ===============================================================
* pattern jitter and skew over all three runs
* ===============================================================
* The run folder links spice/ to the tree, so spice/.. is its root.
shell python3 spice/../bench/mux41_post.py mux41_d40.txt mux41_d20.txt mux41_d70.txt
.endc

.end
