* clocks_tb : clkrx and two div2 at 4 GHz in, with gert_tx's loads
* ---------------------------------------------------------------
* clocks_tb.sp : clock receiver and divider bench
* ---------------------------------------------------------------
.include header.spice
.include spice/clkrx.sp
.include spice/div2.sp
.include spice/dff_ret.sp
.include spice/mux2.sp
.include spice/qwin.sp
.include spice/qmux.sp
.include spice/ser84.sp
.include spice/mux41.sp
.include logic_clocks.sp

* ---------------------------------------------------------------
* Supply and sources
* ---------------------------------------------------------------
* Linear 33.3 ps ramps give 20 ps from 20 to 80 %. clocks_lane_tb.sp runs
* this deck on the lane's 15 ps ramps. The phases start 100 ps in. rstb is
* released at 1.08 ns, in a low half of ph0, and asserted again at 4.32 ns,
* while ck2 and clk1 are high and ph0 is low, to show that the reset acts
* without a clock edge.
.param tedge = 33.333p
.param thigh = {125p - tedge}
Vdd   vdd  0    {vdd}

Vck0  src0 0    pulse(0 {vdd} {100p}      {tedge} {tedge} {thigh} 250p)
Vck1  src1 0    pulse(0 {vdd} {162.5p}    {tedge} {tedge} {thigh} 250p)
Vck2  src2 0    pulse(0 {vdd} {225p}      {tedge} {tedge} {thigh} 250p)
Vck3  src3 0    pulse(0 {vdd} {287.5p}    {tedge} {tedge} {thigh} 250p)
Rck0  src0 ckin0 100
Rck1  src1 ckin1 100
Rck2  src2 ckin2 100
Rck3  src3 ckin3 100

Vrst  rsrc 0    pwl(0 0 1.07n 0 1.09n {vdd} 4.31n {vdd} 4.33n 0)
Rrst  rsrc rstb 1k

* ---------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------
Xrx   ckin0 ckin1 ckin2 ckin3 ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 vdd 0 clkrx
Xdiv4 ph0 phb0 rstb ck2 ck2b vdd 0 div2
Xdiv2 ck2 ck2b rstb clk1 clk1b vdd 0 div2

* ---------------------------------------------------------------
* Next-stage loads, as in gert_tx
* ---------------------------------------------------------------
* ser84 and mux41 load the phases and ck2 with their own clock pins. The
* words alternate, so every flop and the three muxes switch on each ck2
* edge: d[i] and d[i+4] differ, and ser84's outputs toggle at 2 GHz.
Vd1   dhi  0    {vdd}
Rd0   dhi  d0   500
Rd1   0    d1   500
Rd2   dhi  d2   500
Rd3   0    d3   500
Rd4   0    d4   500
Rd5   dhi  d5   500
Rd6   0    d6   500
Rd7   dhi  d7   500
Xser  d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b q0 q1 q2 q3 vdd 0 ser84
Xmux  q0 q1 q2 q3 ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 dm dmb dp dpb dn2 dn2b vdd 0 mux41

* mux outputs, fixed: they do not reach the clocks
Cdm   dm   0 4f
Cdmb  dmb  0 4f
Cdp   dp   0 4f
Cdpb  dpb  0 4f
Cdn2  dn2  0 2f
Cdn2b dn2b 0 2f

* The logic's clock inputs, clk2 (ck2) and clk1, as the lane loads them.
* clk1b stays inside gert_tx with its wire alone.
Xlogic ck2 clk1 0 logic_clocks

* The held nodes of the dynamic flops and the trim capacitors' drains have
* no DC path, so every node gets a 1 Gohm shunt, as in mux41_tb.
.option rshunt=1e9

.tran 0.5p 5.3n 0 1p

* ---------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------
.control
run
let vh = 0.5 * v(vdd)[0]
let ui = 62.5p

* phase edges in firing order, two periods from 3 ns
meas tran r0a when v(ph0)=vh rise=1 td=3n > /dev/null
meas tran r1a when v(ph1)=vh rise=1 td=$&r0a > /dev/null
meas tran r2a when v(ph2)=vh rise=1 td=$&r1a > /dev/null
meas tran r3a when v(ph3)=vh rise=1 td=$&r2a > /dev/null
meas tran r0b when v(ph0)=vh rise=1 td=$&r3a > /dev/null
meas tran r1b when v(ph1)=vh rise=1 td=$&r0b > /dev/null
meas tran r2b when v(ph2)=vh rise=1 td=$&r1b > /dev/null
meas tran r3b when v(ph3)=vh rise=1 td=$&r2b > /dev/null
meas tran r0c when v(ph0)=vh rise=1 td=$&r3b > /dev/null

* quadrature error, worst of two periods
let qa01 = abs(r1a - r0a - ui)
let qb01 = abs(r1b - r0b - ui)
let qa12 = abs(r2a - r1a - ui)
let qb12 = abs(r2b - r1b - ui)
let qa23 = abs(r3a - r2a - ui)
let qb23 = abs(r3b - r2b - ui)
let qa30 = abs(r0b - r3a - ui)
let qb30 = abs(r0c - r3b - ui)
let quad01_ps = 0.5e12 * (qa01 + qb01 + abs(qa01 - qb01))
let quad12_ps = 0.5e12 * (qa12 + qb12 + abs(qa12 - qb12))
let quad23_ps = 0.5e12 * (qa23 + qb23 + abs(qa23 - qb23))
let quad30_ps = 0.5e12 * (qa30 + qb30 + abs(qa30 - qb30))

* each phase against the mean of the four, rising edges of the first period
let mid = (r0a + r1a - ui + r2a - 2 * ui + r3a - 3 * ui) / 4
let phase0_ps = 1e12 * (r0a - mid)
let phase1_ps = 1e12 * (r1a - ui - mid)
let phase2_ps = 1e12 * (r2a - 2 * ui - mid)
let phase3_ps = 1e12 * (r3a - 3 * ui - mid)

* duty, falling edge after each rising edge
let period = r0b - r0a
meas tran f0 when v(ph0)=vh fall=1 td=$&r0a > /dev/null
meas tran f1 when v(ph1)=vh fall=1 td=$&r1a > /dev/null
meas tran f2 when v(ph2)=vh fall=1 td=$&r2a > /dev/null
meas tran f3 when v(ph3)=vh fall=1 td=$&r3a > /dev/null
let duty0_pct = 100 * (f0 - r0a) / period
let duty1_pct = 100 * (f1 - r1a) / period
let duty2_pct = 100 * (f2 - r2a) / period
let duty3_pct = 100 * (f3 - r3a) / period

* complement against true phase, falling phb minus rising ph
let tback = r0a - 30p
meas tran b0 when v(phb0)=vh fall=1 td=$&tback > /dev/null
let tback = r1a - 30p
meas tran b1 when v(phb1)=vh fall=1 td=$&tback > /dev/null
let tback = r2a - 30p
meas tran b2 when v(phb2)=vh fall=1 td=$&tback > /dev/null
let tback = r3a - 30p
meas tran b3 when v(phb3)=vh fall=1 td=$&tback > /dev/null
let skewb0_ps = 1e12 * (b0 - r0a)
let skewb1_ps = 1e12 * (b1 - r1a)
let skewb2_ps = 1e12 * (b2 - r2a)
let skewb3_ps = 1e12 * (b3 - r3a)

* edge rate, 20 to 80 %
let v20 = 0.2 * v(vdd)[0]
let v80 = 0.8 * v(vdd)[0]
meas tran e0a when v(ph0)=v20 rise=1 td=3n > /dev/null
meas tran e0b when v(ph0)=v80 rise=1 td=3n > /dev/null
meas tran e2a when v(ck2)=v20 rise=1 td=3n > /dev/null
meas tran e2b when v(ck2)=v80 rise=1 td=3n > /dev/null
let ph0_rise_ps = 1e12 * (e0b - e0a)
let ck2_rise_ps = 1e12 * (e2b - e2a)

* receiver delay
let tback = r0a - 200p
meas tran i0 when v(ckin0)=vh rise=1 td=$&tback > /dev/null
let ckin0_ph0_ps = 1e12 * (r0a - i0)

* ck2 edges against the ph0 edge that made them
meas tran c2r when v(ck2)=vh rise=1 td=3n > /dev/null
meas tran c2f when v(ck2)=vh fall=1 td=$&c2r > /dev/null
meas tran c2r2 when v(ck2)=vh rise=2 td=3n > /dev/null
let tback = c2r - 250p
meas tran p0r when v(ph0)=vh rise=1 td=$&tback > /dev/null
let tback = c2f - 250p
meas tran p0f when v(ph0)=vh rise=1 td=$&tback > /dev/null
let ph0_ck2r_ps = 1e12 * (c2r - p0r)
let ph0_ck2f_ps = 1e12 * (c2f - p0f)
let ck2_duty_pct = 100 * (c2f - c2r) / (c2r2 - c2r)
let tback = c2r - 50p
meas tran c2bf when v(ck2b)=vh fall=1 td=$&tback > /dev/null
let tback = c2f - 50p
meas tran c2br when v(ck2b)=vh rise=1 td=$&tback > /dev/null
let skew_ck2r_ps = 1e12 * (c2bf - c2r)
let skew_ck2f_ps = 1e12 * (c2br - c2f)

* clk1 edges against the ck2 edge that made them
meas tran c1r when v(clk1)=vh rise=1 td=3n > /dev/null
meas tran c1f when v(clk1)=vh fall=1 td=$&c1r > /dev/null
meas tran c1r2 when v(clk1)=vh rise=2 td=3n > /dev/null
let tback = c1r - 500p
meas tran k2r when v(ck2)=vh rise=1 td=$&tback > /dev/null
let ck2_clk1_ps = 1e12 * (c1r - k2r)
let clk1_duty_pct = 100 * (c1f - c1r) / (c1r2 - c1r)
* No clk1 to clk1b skew is printed: clk1b drives nothing in gert_tx, so
* the pair's load differs by the whole of the logic's clock tree.

* reset hold before release
meas tran ck2_reset_max_v max v(ck2) from=0.4n to=1.05n > /dev/null
meas tran clk1_reset_max_v max v(clk1) from=0.4n to=1.05n > /dev/null

* rising edges counted between release and the second assertion
let last = length(time) - 1
let prev = last - 1
let after = (time gt 1.1n) * (time lt 4.3n)
let inside = after[0,$&prev] * after[1,$&last]
let hph0 = (v(ph0) gt vh)
let hck2 = (v(ck2) gt vh)
let hclk1 = (v(clk1) gt vh)
let ph0_edges = mean(((hph0[1,$&last] - hph0[0,$&prev]) gt 0.5) * inside) * last
let ck2_edges = mean(((hck2[1,$&last] - hck2[0,$&prev]) gt 0.5) * inside) * last
let clk1_edges = mean(((hclk1[1,$&last] - hclk1[0,$&prev]) gt 0.5) * inside) * last

* asynchronous reset, delay from rstb falling and hold afterwards
meas tran rs0 when v(rstb)=vh fall=1 td=4.2n > /dev/null
meas tran rs2 when v(ck2)=vh fall=1 td=$&rs0 > /dev/null
meas tran rs1 when v(clk1)=vh fall=1 td=$&rs0 > /dev/null
let rstb_ck2_ps = 1e12 * (rs2 - rs0)
let rstb_clk1_ps = 1e12 * (rs1 - rs0)
meas tran ck2_hold_max_v max v(ck2) from=4.45n to=5.3n > /dev/null
meas tran clk1_hold_max_v max v(clk1) from=4.45n to=5.3n > /dev/null

* ---------------------------------------------------------------
* Report
* ---------------------------------------------------------------
echo "quad01_ps = $&quad01_ps"
echo "quad12_ps = $&quad12_ps"
echo "quad23_ps = $&quad23_ps"
echo "quad30_ps = $&quad30_ps"
echo "phase0_ps = $&phase0_ps"
echo "phase1_ps = $&phase1_ps"
echo "phase2_ps = $&phase2_ps"
echo "phase3_ps = $&phase3_ps"
echo "duty0_pct = $&duty0_pct"
echo "duty1_pct = $&duty1_pct"
echo "duty2_pct = $&duty2_pct"
echo "duty3_pct = $&duty3_pct"
echo "skewb0_ps = $&skewb0_ps"
echo "skewb1_ps = $&skewb1_ps"
echo "skewb2_ps = $&skewb2_ps"
echo "skewb3_ps = $&skewb3_ps"
echo "ph0_rise_ps = $&ph0_rise_ps"
echo "ck2_rise_ps = $&ck2_rise_ps"
echo "ckin0_ph0_ps = $&ckin0_ph0_ps"
echo "ph0_ck2r_ps = $&ph0_ck2r_ps"
echo "ph0_ck2f_ps = $&ph0_ck2f_ps"
echo "ck2_duty_pct = $&ck2_duty_pct"
echo "skew_ck2r_ps = $&skew_ck2r_ps"
echo "skew_ck2f_ps = $&skew_ck2f_ps"
echo "ck2_clk1_ps = $&ck2_clk1_ps"
echo "clk1_duty_pct = $&clk1_duty_pct"
echo "ck2_reset_max_v = $&ck2_reset_max_v"
echo "clk1_reset_max_v = $&clk1_reset_max_v"
echo "ph0_edges = $&ph0_edges"
echo "ck2_edges = $&ck2_edges"
echo "clk1_edges = $&clk1_edges"
echo "rstb_ck2_ps = $&rstb_ck2_ps"
echo "rstb_clk1_ps = $&rstb_clk1_ps"
echo "ck2_hold_max_v = $&ck2_hold_max_v"
echo "clk1_hold_max_v = $&clk1_hold_max_v"
.endc

.end
