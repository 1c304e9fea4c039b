cal_power_tb : replica and sa_comp supply current, on and powered down
* ---------------------------------------------------------------
* cal_power_tb.sp : calibration blocks' supply current, on and off
* ---------------------------------------------------------------
.include header.spice
.include spice/replica.sp
.include spice/sa_comp.sp

* ---- supplies -----------------------------------------------------
* One source a block, both at vdd, so that each block's draw is read
* on its own.
Vrep     vrep   0 {vdd}
Vcmp     vcmp   0 {vdd}
Vlogic   vlogic 0 {vdd}

* ---- logic lines --------------------------------------------------
* Through a logic output's 500 ohm with 20 ps edges. The operating points
* take the DC values (on, PU select, clock low). The transient powers the
* blocks down at 2 ns, clocks the comparator from 60 to 100 ns, selects
* the PD side from 120 to 160 ns and powers up again at 200 ns, as
* cal_active does when a search starts.
Ven      en_src   0 DC {vdd} PWL(0 {vdd} 2n {vdd} 2.02n 0 200n 0 200.02n {vdd})
Ren      en_src   en    500
Vsel     sel_src  0 DC 0 PWL(0 0 120n 0 120.02n {vdd} 160n {vdd} 160.02n 0)
Rsel     sel_src  sel   500
Xselb    sel selb vlogic 0 power_inv
Vclk     clk_src  0 DC 0 PWL(0 0 60n 0 60.02n {vdd} 100n {vdd} 100.02n 0)
Rclk     clk_src  clk   100

* ---- codes --------------------------------------------------------
Vpcode   pcode  0 0.5
Vncode   ncode  0 0.5
Bpb0     pcodeb0 0 V = {vdd}*(1 - floor(V(pcode)/1)  + 2*floor(V(pcode)/2))
Bpb1     pcodeb1 0 V = {vdd}*(1 - floor(V(pcode)/2)  + 2*floor(V(pcode)/4))
Bpb2     pcodeb2 0 V = {vdd}*(1 - floor(V(pcode)/4)  + 2*floor(V(pcode)/8))
Bpb3     pcodeb3 0 V = {vdd}*(1 - floor(V(pcode)/8)  + 2*floor(V(pcode)/16))
Bpb4     pcodeb4 0 V = {vdd}*(1 - floor(V(pcode)/16) + 2*floor(V(pcode)/32))
Bpb5     pcodeb5 0 V = {vdd}*(1 - floor(V(pcode)/32) + 2*floor(V(pcode)/64))
Bpb6     pcodeb6 0 V = {vdd}*(1 - floor(V(pcode)/64) + 2*floor(V(pcode)/128))
Bnc0     ncode0  0 V = {vdd}*(floor(V(ncode)/1)  - 2*floor(V(ncode)/2))
Bnc1     ncode1  0 V = {vdd}*(floor(V(ncode)/2)  - 2*floor(V(ncode)/4))
Bnc2     ncode2  0 V = {vdd}*(floor(V(ncode)/4)  - 2*floor(V(ncode)/8))
Bnc3     ncode3  0 V = {vdd}*(floor(V(ncode)/8)  - 2*floor(V(ncode)/16))
Bnc4     ncode4  0 V = {vdd}*(floor(V(ncode)/16) - 2*floor(V(ncode)/32))
Bnc5     ncode5  0 V = {vdd}*(floor(V(ncode)/32) - 2*floor(V(ncode)/64))
Bnc6     ncode6  0 V = {vdd}*(floor(V(ncode)/64) - 2*floor(V(ncode)/128))

* ---- blocks -------------------------------------------------------
Rref     rref   0 {600*rref_scale}
Xrep     pcodeb0 pcodeb1 pcodeb2 pcodeb3 pcodeb4 pcodeb5 pcodeb6
+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6
+ sel selb en rref cmp_in cmp_ref vrep 0 replica
Xcmp     cmp_in cmp_ref clk en q qb vcmp 0 sa_comp
Xlq      q  q_load  vlogic 0 power_inv
Xlqb     qb qb_load vlogic 0 power_inv

.subckt power_inv a y vdd vss
Nn1 y a vss vss nmos_rvt l=21n nfin=2
Np1 y a vdd vdd pmos_rvt l=21n nfin=2
.ends power_inv

.nodeset v(q)=0 v(qb)={vdd}
.ic v(q)=0 v(qb)={vdd}
* As the blocks power down, the run stopped on a time step too small
* with the trapezoidal rule and with gear alone. gear with abstol and
* chgtol as in cal's search runs through.
.option reltol=1e-4 method=gear abstol=1e-10 chgtol=1e-18

.control
set wr_singlescale

* ---- balance codes, on ---------------------------------------------
* Scalars pass between analyses as shell variables, since each analysis
* makes a new current plot.
op
let value = v(vrep)
set supply = "$&value"
dc vpcode 0.5 127.5 1
let pu_code = -1
let code = 0
while code lt 128
  if v(cmp_in)[code] le v(cmp_ref)[code]
    let pu_code = code
  end
  let code = code + 1
end
set pu_code = "$&pu_code"
let level = pu_code + 0.5
alter vpcode dc = $&level
alter vsel dc = $supply
dc vncode 0.5 127.5 1
let pd_code = 128
let code = 127
while code ge 0
  if v(cmp_in)[code] le v(cmp_ref)[code]
    let pd_code = code
  end
  let code = code - 1
end
set pd_code = "$&pd_code"
let level = pd_code + 0.5
alter vncode dc = $&level
alter vsel dc = 0

* ---- down and up again -----------------------------------------------
* An operating point with the blocks down does not solve: the slots,
* the ladder and the comparator's Miller dummies then sit between off
* devices. The down figures are read in the transient instead, tens of
* ns after the step.
tran 5p 260n 0 100p
let rep = -i(vrep)
let cmp = -i(vcmp)
meas tran rep_on avg rep from=1n to=2n
meas tran cmp_on avg cmp from=1n to=2n
meas tran rep_down avg rep from=50n to=60n
meas tran cmp_down avg cmp from=50n to=60n
meas tran rep_clocked avg rep from=90n to=100n
meas tran cmp_clocked avg cmp from=90n to=100n
meas tran rep_pd_select avg rep from=150n to=160n
meas tran cmp_pd_select avg cmp from=150n to=160n
meas tran rep_end avg rep from=190n to=200n
meas tran cmp_end avg cmp from=190n to=200n
meas tran cmp_in_down find v(cmp_in) at=55n
meas tran cmp_ref_down find v(cmp_ref) at=55n
meas tran cmp_in_pd_select find v(cmp_in) at=155n
meas tran cmp_ref_pd_select find v(cmp_ref) at=155n
meas tran q_down find v(q) at=55n
meas tran qb_down find v(qb) at=55n
meas tran q_clocked find v(q) at=95n
meas tran qb_clocked find v(qb) at=95n
let diff = v(cmp_in) - v(cmp_ref)
let pre = v(xcmp.s2p) - v(xcmp.s2n)
meas tran diff_8 find diff at=208n
meas tran diff_60 find diff at=260n
meas tran pre_8 find pre at=208n
meas tran pre_60 find pre at=260n

* ---- figures -------------------------------------------------------
let supply = $supply
let pu_code = $pu_code
let pd_code = $pd_code
let rep_on_ua = 1e6*rep_on
let cmp_on_ua = 1e6*cmp_on
let rep_down_na = 1e9*max(max(rep_down, rep_clocked), max(rep_pd_select, rep_end))
let cmp_down_na = 1e9*max(max(cmp_down, cmp_clocked), max(cmp_pd_select, cmp_end))
let rep_clocked_na = 1e9*rep_clocked
let cmp_clocked_na = 1e9*cmp_clocked
let rep_pd_select_na = 1e9*rep_pd_select
let on_uw = supply*(rep_on_ua + cmp_on_ua)
let down_nw = supply*(rep_down_na + cmp_down_na)
* 16 Gb/s, so a bit lasts 62.5 ps
let on_pj_per_bit = 1e-6*on_uw*62.5e-12*1e12
let down_fj_per_bit = 1e-9*down_nw*62.5e-12*1e15
let cmp_in_down_mv = 1000*cmp_in_down
let cmp_ref_down_mv = 1000*cmp_ref_down
let cmp_in_pd_select_mv = 1000*cmp_in_pd_select
let cmp_ref_pd_select_mv = 1000*cmp_ref_pd_select
let q_down_mv = 1000*q_down
let qb_down_mv = 1000*qb_down
let q_clocked_mv = 1000*q_clocked
let qb_clocked_mv = 1000*qb_clocked
let settle_in_uv = 1e6*(diff_8 - diff_60)
let final_in_uv = 1e6*diff_60
let settle_pre_mv = 1000*(pre_8 - pre_60)
let final_pre_mv = 1000*pre_60
print pu_code pd_code rep_on_ua cmp_on_ua on_uw on_pj_per_bit
print rep_down_na cmp_down_na rep_clocked_na cmp_clocked_na rep_pd_select_na
print down_nw down_fj_per_bit
print cmp_in_down_mv cmp_ref_down_mv cmp_in_pd_select_mv cmp_ref_pd_select_mv
print q_down_mv qb_down_mv q_clocked_mv qb_clocked_mv
print settle_in_uv final_in_uv settle_pre_mv final_pre_mv
.endc
.end
