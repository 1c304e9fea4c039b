review_replica_bias : PD replica under three PU copies, and the split-resistor fix
* ---------------------------------------------------------------
* review_replica_bias.sp : PD replica bias, stacked and split
* ---------------------------------------------------------------
.include header.spice
.include spice/sst_leg.sp

* ---- replica quarter ----------------------------------------------
* Group 0 of drv_side with its own leg parameters. Its legs carry
* trim bits 6 to 3 only, so ncode moves it in steps of eight codes.
.subckt quarter in pb6 pb5 pb4 pb3 nc6 nc5 nc4 nc3 pad vddd vss
Xmain    in pb6 pb5 pb4 pb3 nc6 nc5 nc4 nc3 pad vddd vss sst_leg
+ rleg=145.9 pbase=32 nbase=26
+ pdata0=78 pdata1=38 pdata2=19 pdata3=39 penable0=156 penable1=76 penable2=38 penable3=78
+ ndata0=44 ndata1=22 ndata2=12 ndata3=22 nenable0=88 nenable1=44 nenable2=24 nenable3=44
Xffe1    in pb6 pb5 pb4 pb3 nc6 nc5 nc4 nc3 pad vddd vss sst_leg
+ rleg=459.8 pbase=10 nbase=8
+ pdata0=24 pdata1=12 pdata2=6 pdata3=3 penable0=48 penable1=24 penable2=12 penable3=6
+ ndata0=14 ndata1=7 ndata2=3 ndata3=2 nenable0=28 nenable1=14 nenable2=6 nenable3=4
Xffe8    in pb6 pb5 pb4 pb3 nc6 nc5 nc4 nc3 pad vddd vss sst_leg
+ rleg=1029.6 pbase=5 nbase=4
+ pdata0=11 pdata1=5 pdata2=3 pdata3=1 penable0=22 penable1=10 penable2=6 penable3=2
+ ndata0=6 ndata1=3 ndata2=2 ndata3=1 nenable0=12 nenable1=6 nenable2=4 nenable3=2
.ends quarter

* ---- supplies and codes -------------------------------------------
* Trim gates swing between 0 V and the ideal vddd, as in the driver.
* pcode starts at 37 (pcodeb 6 to 3 = 1 0 1 1) until the PU is set.
Vstack   top   0 {vdd}
Vsplit   topf  0 {vdd}
Vcal     topc  0 {vdd}
Vhigh    high  0 {vdd}
Vpb6     pb6   0 {vdd}
Vpb5     pb5   0 0
Vpb4     pb4   0 {vdd}
Vpb3     pb3   0 {vdd}
Vnc6     nc6   0 0
Vnc5     nc5   0 0
Vnc4     nc4   0 0
Vnc3     nc3   0 0

* ---- PU calibration -----------------------------------------------
* One PU copy over three times its 200 ohm target, balanced at 3 vdd/4.
Xpuc     0 pb6 pb5 pb4 pb3 0 0 0 0 c topc c quarter
Rcal     c 0 {600*rref_scale}

* ---- stacked bias -------------------------------------------------
* Each PU copy has its own bottom node as vss, so the NMOS half is held
* off and the whole current runs down the stack.
Xpu1     0 pb6 pb5 pb4 pb3 0 0 0 0 s1 top s1 quarter
Xpu2     0 pb6 pb5 pb4 pb3 0 0 0 0 s2 s1  s2 quarter
Xpu3     0 pb6 pb5 pb4 pb3 0 0 0 0 x  s2  x  quarter
Xpd      high high high high high nc6 nc5 nc4 nc3 x x 0 quarter

* ---- split bias ---------------------------------------------------
* The 400 ohm reference is two halves so that its midpoint is a node.
Xpuf     0 pb6 pb5 pb4 pb3 0 0 0 0 a topf a quarter
Rref1    a mid {200*res_scale}
Rref2    mid b {200*res_scale}
Xpdf     high high high high high nc6 nc5 nc4 nc3 b b 0 quarter

.option rshunt=1e9

.control
op
setplot const
let vsup = op1.v(top)

* ---- PU code against 3 vdd/4 --------------------------------------
* Successive approximation, then the nearer of the two codes around
* the flip. Bits 2 to 0 do not reach this quarter.
let target = 0.75*vsup
let code = 0
let k = 6
while k >= 0
  let trial = code + 2^k
  let j = 3
  while j < 7
    let bit = floor(trial/(2^j)) - 2*floor(trial/(2^(j + 1)))
    let level = vsup*(1 - bit)
    alter vpb$&j dc = $&level
    let j = j + 1
  end
  op
  if v(c) <= target
    let code = trial
  end
  destroy
  setplot const
  let k = k - 1
end
let vcal_pair = vector(2)
let m = 0
while m < 2
  let trial = code + m
  let j = 3
  while j < 7
    let bit = floor(trial/(2^j)) - 2*floor(trial/(2^(j + 1)))
    let level = vsup*(1 - bit)
    alter vpb$&j dc = $&level
    let j = j + 1
  end
  op
  let vcal_pair[m] = v(c)
  destroy
  setplot const
  let m = m + 1
end
let pcode = code
if abs(vcal_pair[1] - target) < abs(vcal_pair[0] - target)
  let pcode = code + 1
end
let j = 3
while j < 7
  let bit = floor(pcode/(2^j)) - 2*floor(pcode/(2^(j + 1)))
  let level = vsup*(1 - bit)
  alter vpb$&j dc = $&level
  let j = j + 1
end
print pcode

* ---- ncode sweep --------------------------------------------------
let vx_code = vector(128)
let istack_code = vector(128)
let vmid_code = vector(128)
let isplit_code = vector(128)
let vb_code = vector(128)
let vs1_code = vector(128)
let vs2_code = vector(128)
let va_code = vector(128)
let code = 0
while code < 128
  let k = 3
  while k < 7
    let bit = floor(code/(2^k)) - 2*floor(code/(2^(k + 1)))
    let level = vsup*bit
    alter vnc$&k dc = $&level
    let k = k + 1
  end
  op
  let vx_code[code] = v(x)
  let istack_code[code] = -i(vstack)
  let vmid_code[code] = v(mid)
  let isplit_code[code] = -i(vsplit)
  let vb_code[code] = v(b)
  let vs1_code[code] = v(s1)
  let vs2_code[code] = v(s2)
  let va_code[code] = v(a)
  destroy
  setplot const
  let code = code + 1
end

* ---- stacked results ----------------------------------------------
let vdd_4 = vsup/4
let vdd_2 = vsup/2
let i_need_ma = 1000*vsup/800
let vx_ncode40 = vx_code[40]
let i_stack_ncode40_ma = 1000*istack_code[40]
let vx_ncode0 = vx_code[0]
let vx_ncode127 = vx_code[127]
let vx_max = vecmax(vx_code)
let i_stack_max_ma = 1000*vecmax(istack_code)
let drop_pu1_ncode40 = vsup - vs1_code[40]
let drop_pu2_ncode40 = vs1_code[40] - vs2_code[40]
let drop_pu3_ncode40 = vs2_code[40] - vx_code[40]
let r_pu1_ncode40_ohm = drop_pu1_ncode40/istack_code[40]
let r_pu3_ncode40_ohm = drop_pu3_ncode40/istack_code[40]
let r_pd_ncode40_ohm = vx_code[40]/istack_code[40]
let stack_reaches_vdd_4 = vx_max >= vdd_4

* The stack balances at the first code whose vx falls to vdd/4, -1 if
* vx starts below it, and the PD it sets there is vx over the current.
let stack_code = -1
if vx_code[0] > vdd_4
  let code = 127
  while code >= 0
    if vx_code[code] <= vdd_4
      let stack_code = code
    end
    let code = code - 1
  end
end
print vdd_4 i_need_ma vx_ncode0 vx_ncode40 vx_ncode127 vx_max
print i_stack_ncode40_ma i_stack_max_ma stack_reaches_vdd_4
print drop_pu1_ncode40 drop_pu2_ncode40 drop_pu3_ncode40
print r_pu1_ncode40_ohm r_pu3_ncode40_ohm r_pd_ncode40_ohm
print stack_code
if stack_code >= 0
  let i_stack_balance_ma = 1000*istack_code[stack_code]
  let r_pd_stack_balance_ohm = vx_code[stack_code]/istack_code[stack_code]
  print i_stack_balance_ma r_pd_stack_balance_ohm
end

* ---- split results ------------------------------------------------
* Balance is the first code whose midpoint falls to vdd/2, -1 if the
* midpoint starts below it or never gets there.
let balance_code = -1
if vmid_code[0] > vdd_2
  let code = 127
  while code >= 0
    if vmid_code[code] <= vdd_2
      let balance_code = code
    end
    let code = code - 1
  end
end
let vmid_ncode0 = vmid_code[0]
let vmid_ncode40 = vmid_code[40]
let vmid_ncode127 = vmid_code[127]
let i_split_ncode40_ma = 1000*isplit_code[40]
let r_pu_split_ohm = (vsup - va_code[40])/isplit_code[40]
let r_pd_split_ncode40_ohm = vb_code[40]/isplit_code[40]
print vdd_2 vmid_ncode0 vmid_ncode40 vmid_ncode127 balance_code
print i_split_ncode40_ma r_pu_split_ohm r_pd_split_ncode40_ohm
if balance_code >= 0
  let vmid_balance = vmid_code[balance_code]
  let i_split_balance_ma = 1000*isplit_code[balance_code]
  let r_pd_split_balance_ohm = vb_code[balance_code]/isplit_code[balance_code]
  print vmid_balance i_split_balance_ma r_pd_split_balance_ohm
end
.endc
.end
