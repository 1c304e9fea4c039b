ibal bench : pattern current and step timing on the vddd tank
* ---------------------------------------------------------------
* ibal_tb.sp : current balancer on the vddd tank with PRBS7 data
* ---------------------------------------------------------------
.include header.spice
.include spice/ibal.sp

.param ui = 62.5p
.param t0 = 100p
.param k00 = 0 k01 = 0 k10 = 0 k11 = 0
* replica balance codes at tt
.param pcode = 52 ncode = 46
.func bit(k, i) {floor(k/pow(2, i)) - 2*floor(k/pow(2, i+1))}
.csparam vsup = {vdd}
.csparam ui = {ui}
.csparam t0 = {t0}

* The sink nodes of idle patterns float on leakage, and the first
* Newton step of an op then hits a singular matrix. The shunt and a
* start from gmin stepping avoid it. At 0 C the leakage is too small
* for a 1 Tohm shunt, so it is 1 Gohm (0.14 uA in all).
.option rshunt=1e9 noopiter

* ---------------------------------------------------------------
* Driver supply
* ---------------------------------------------------------------
Vsup  vsup 0 {vdd}
Lpkg  vsup vpk 0.3n
Rpkg  vpk  vddd 0.5
Cdec  vddd 0 {10p*cap_scale}
Vmeas vddd vddd_ibal 0

* ---------------------------------------------------------------
* Data
* ---------------------------------------------------------------
* PRBS7 from seed 1111111 after four zeros, one bit per UI. dp and
* dn2 are the same stream one and two UI later, dmb and dpb the
* complements of dm and dp. Edges are 15 ps ramps through 100 ohm.
Vum   um 0 dc 0 pwl(
+ 0p 0  342.5p 0  357.5p 1  780p 1  795p 0  1155p 0
+ 1170p 1  1217.5p 1  1232.5p 0  1530p 0  1545p 1  1655p 1
+ 1670p 0  1905p 0  1920p 1  1967.5p 1  1982.5p 0  2030p 0
+ 2045p 1  2092.5p 1  2107.5p 0  2280p 0  2295p 1  2530p 1
+ 2545p 0  2655p 0  2670p 1  2717.5p 1  2732.5p 0  2905p 0
+ 2920p 1  2967.5p 1  2982.5p 0  3030p 0  3045p 1  3155p 1
+ 3170p 0  3280p 0  3295p 1  3467.5p 1  3482.5p 0  3530p 0
+ 3545p 1  3592.5p 1  3607.5p 0  3655p 0  3670p 1  3717.5p 1
+ 3732.5p 0 )
Vup   up  0 dc 0 pwl(
+ 0p 0  342.5p 0  357.5p 1  780p 1  795p 0  1155p 0
+ 1170p 1  1217.5p 1  1232.5p 0  1530p 0  1545p 1  1655p 1
+ 1670p 0  1905p 0  1920p 1  1967.5p 1  1982.5p 0  2030p 0
+ 2045p 1  2092.5p 1  2107.5p 0  2280p 0  2295p 1  2530p 1
+ 2545p 0  2655p 0  2670p 1  2717.5p 1  2732.5p 0  2905p 0
+ 2920p 1  2967.5p 1  2982.5p 0  3030p 0  3045p 1  3155p 1
+ 3170p 0  3280p 0  3295p 1  3467.5p 1  3482.5p 0  3530p 0
+ 3545p 1  3592.5p 1  3607.5p 0  3655p 0  3670p 1  3717.5p 1
+ 3732.5p 0 ) td=62.5p
Vun   un  0 dc 0 pwl(
+ 0p 0  342.5p 0  357.5p 1  780p 1  795p 0  1155p 0
+ 1170p 1  1217.5p 1  1232.5p 0  1530p 0  1545p 1  1655p 1
+ 1670p 0  1905p 0  1920p 1  1967.5p 1  1982.5p 0  2030p 0
+ 2045p 1  2092.5p 1  2107.5p 0  2280p 0  2295p 1  2530p 1
+ 2545p 0  2655p 0  2670p 1  2717.5p 1  2732.5p 0  2905p 0
+ 2920p 1  2967.5p 1  2982.5p 0  3030p 0  3045p 1  3155p 1
+ 3170p 0  3280p 0  3295p 1  3467.5p 1  3482.5p 0  3530p 0
+ 3545p 1  3592.5p 1  3607.5p 0  3655p 0  3670p 1  3717.5p 1
+ 3732.5p 0 ) td=125p
Vone  one 0 {vdd}
Esm   sm  0 um 0 {vdd}
Esmb  smb one um 0 {-vdd}
Esp   sp  0 up 0 {vdd}
Espb  spb one up 0 {-vdd}
Esn   sn  0 un 0 {vdd}
Rsm   sm  dm  100
Rsmb  smb dmb 100
Rsp   sp  dp  100
Rspb  spb dpb 100
Rsn   sn  dn2 100

* ---------------------------------------------------------------
* Codes
* ---------------------------------------------------------------
* Each code bit follows vddd, as when the top ties it to the rail.
Ec00_0 c00_0 0 vddd 0 {bit(k00, 0)}
Ec00_1 c00_1 0 vddd 0 {bit(k00, 1)}
Ec00_2 c00_2 0 vddd 0 {bit(k00, 2)}
Ec01_0 c01_0 0 vddd 0 {bit(k01, 0)}
Ec01_1 c01_1 0 vddd 0 {bit(k01, 1)}
Ec01_2 c01_2 0 vddd 0 {bit(k01, 2)}
Ec10_0 c10_0 0 vddd 0 {bit(k10, 0)}
Ec10_1 c10_1 0 vddd 0 {bit(k10, 1)}
Ec10_2 c10_2 0 vddd 0 {bit(k10, 2)}
Ec11_0 c11_0 0 vddd 0 {bit(k11, 0)}
Ec11_1 c11_1 0 vddd 0 {bit(k11, 1)}
Ec11_2 c11_2 0 vddd 0 {bit(k11, 2)}

* Calibration codes, pcodeb active low
Epcodeb0 pcodeb0 0 vddd 0 {1 - bit(pcode, 0)}
Epcodeb1 pcodeb1 0 vddd 0 {1 - bit(pcode, 1)}
Epcodeb2 pcodeb2 0 vddd 0 {1 - bit(pcode, 2)}
Epcodeb3 pcodeb3 0 vddd 0 {1 - bit(pcode, 3)}
Epcodeb4 pcodeb4 0 vddd 0 {1 - bit(pcode, 4)}
Epcodeb5 pcodeb5 0 vddd 0 {1 - bit(pcode, 5)}
Epcodeb6 pcodeb6 0 vddd 0 {1 - bit(pcode, 6)}
Encode0 ncode0 0 vddd 0 {bit(ncode, 0)}
Encode1 ncode1 0 vddd 0 {bit(ncode, 1)}
Encode2 ncode2 0 vddd 0 {bit(ncode, 2)}
Encode3 ncode3 0 vddd 0 {bit(ncode, 3)}
Encode4 ncode4 0 vddd 0 {bit(ncode, 4)}
Encode5 ncode5 0 vddd 0 {bit(ncode, 5)}
Encode6 ncode6 0 vddd 0 {bit(ncode, 6)}

* ---------------------------------------------------------------
* Block under test
* ---------------------------------------------------------------
Xibal dm dmb dp dpb dn2
+ c00_0 c00_1 c00_2 c01_0 c01_1 c01_2
+ c10_0 c10_1 c10_2 c11_0 c11_1 c11_2
+ pcodeb0 pcodeb1 pcodeb2 pcodeb3 pcodeb4 pcodeb5 pcodeb6
+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6
+ vddd_ibal 0 ibal

.control
set noaskquit
let vs = vsup
let half = vs/2
let tstop = t0 + 60*ui + 100e-12

* pattern index 2*tn + tp of every bit, and one input set a pattern
compose pattern values 0 0 0 0 2 1 0 0 0 0 0 2 1 0 0 0 0 2 3 1 0 0 0 2 1 2 1 0 0 2 3 3 3 1 0 2 1 0 0 2 1 2 3 1 0 2 3 3 1 2 1 2 1 0 2 3 3 3 3 1
compose setm  values 0 0 1 0
compose setp  values 0 0 0 1
compose setn  values 0 1 0 0

* ---------------------------------------------------------------
* Static current per pattern and code
* ---------------------------------------------------------------
foreach k 0 1 2 3 4 7
  alterparam k00 = $k
  alterparam k01 = $k
  alterparam k10 = $k
  alterparam k11 = $k
  reset
  let ip = 0
  foreach p 00 01 10 11
    let vm = setm[ip]
    let vp = setp[ip]
    let vn = setn[ip]
    alter vum dc = $&vm
    alter vup dc = $&vp
    alter vun dc = $&vn
    op
    let ima = i(vmeas)*1e3
    echo i_p{$p}_k{$k}_ma = $&ima
    let ip = ip + 1
    destroy
  end
end

* complement inputs give the same pattern
alterparam k00 = 7
alterparam k01 = 7
alterparam k10 = 7
alterparam k11 = 7
reset
let ip = 0
foreach p 00 01 10 11
  let vm = 1 - setm[ip]
  let vp = 1 - setp[ip]
  let vn = 1 - setn[ip]
  alter vum dc = $&vm
  alter vup dc = $&vp
  alter vun dc = $&vn
  op
  let ima = i(vmeas)*1e3
  echo i_p{$p}_k7_inv_ma = $&ima
  let ip = ip + 1
  destroy
end

* ---------------------------------------------------------------
* Step timing with only pattern 10 on
* ---------------------------------------------------------------
* Bits 4 and 11 enter pattern 10 on a dm edge, bits 5 and 12 leave
* it on a dp edge. The threshold is half the static code 7 current.
alterparam k00 = 0
alterparam k01 = 0
alterparam k10 = 7
alterparam k11 = 0
reset
alter vum dc = 1
op
let ith = i(vmeas)/2
set ithalf = $&ith
destroy
reset
tran 0.5p $&tstop 0 1p
meas tran tdm_r  when v(dm)=half rise=1
meas tran tdm_f  when v(dm)=half fall=1
meas tran tdp_r  when v(dp)=half rise=1
meas tran tdp_f  when v(dp)=half fall=1
let after = tdm_r - 5e-12
meas tran ton_1  when i(vmeas)=$ithalf rise=1 td=$&after
let after = tdp_r - 5e-12
meas tran toff_1 when i(vmeas)=$ithalf fall=1 td=$&after
let after = tdm_f - 5e-12
meas tran ton_2  when i(vmeas)=$ithalf rise=1 td=$&after
let after = tdp_f - 5e-12
meas tran toff_2 when i(vmeas)=$ithalf fall=1 td=$&after
let on_dm_rise_ps  = (ton_1 - tdm_r)*1e12
let off_dp_rise_ps = (toff_1 - tdp_r)*1e12
let on_dm_fall_ps  = (ton_2 - tdm_f)*1e12
let off_dp_fall_ps = (toff_2 - tdp_f)*1e12
echo delay_on_dm_rise_ps  = $&on_dm_rise_ps
echo delay_off_dp_rise_ps = $&off_dp_rise_ps
echo delay_on_dm_fall_ps  = $&on_dm_fall_ps
echo delay_off_dp_fall_ps = $&off_dp_fall_ps

* input charge on the first dm and dp rising edges
let tq1 = t0 + 4*ui - 20e-12
let tq2 = tq1 + 60e-12
let idm = (v(sm) - v(dm))/100
let idp = (v(sp) - v(dp))/100
meas tran qdm integ idm from=$&tq1 to=$&tq2
let tq1 = tq1 + ui
let tq2 = tq2 + ui
meas tran qdp integ idp from=$&tq1 to=$&tq2
let cin_dm = qdm/vs*1e15
let cin_dp = qdp/vs*1e15
echo cin_dm_ff = $&cin_dm
echo cin_dp_ff = $&cin_dp
destroy

* ---------------------------------------------------------------
* Mean current per pattern at speed
* ---------------------------------------------------------------
* Each bit is averaged over one UI starting 30 ps after its edge,
* near the measured delay, so it carries that bit's gate charge.
* Runs: all codes 0, all codes 4, and the first-cut lane code.
compose runs00 values 0 4 3
compose runs01 values 0 4 0
compose runs10 values 0 4 4
compose runs11 values 0 4 1
let step = 0.5e-12
let ir = 0
foreach run zero four first
  let c00 = runs00[ir]
  let c01 = runs01[ir]
  let c10 = runs10[ir]
  let c11 = runs11[ir]
  alterparam k00 = $&c00
  alterparam k01 = $&c01
  alterparam k10 = $&c10
  alterparam k11 = $&c11
  reset
  tran 0.5p $&tstop 0 1p
  linearize i(vmeas) v(vddd)
  let isup = i(vmeas)
  let vsupply = v(vddd)
  let total = vector(4)*0
  let count = vector(4)*0
  let bitno = 4
  while bitno < 60
    let first = floor((t0 + bitno*ui + 30e-12)/step)
    let last = first + floor(ui/step) - 1
    let ibit = mean(isup[first,last])
    let s = pattern[bitno]
    let total[s] = total[s] + ibit
    let count[s] = count[s] + 1
    let bitno = bitno + 1
  end
  let mean = 1e3*total/count
  let m00 = mean[0]
  let m01 = mean[1]
  let m10 = mean[2]
  let m11 = mean[3]
  echo tran_{$run}_p00_ma = $&m00
  echo tran_{$run}_p01_ma = $&m01
  echo tran_{$run}_p10_ma = $&m10
  echo tran_{$run}_p11_ma = $&m11
  let first = floor(0.4e-9/step)
  let last = length(vsupply) - 1
  let vpp = 1e3*(vecmax(vsupply[first,last]) - vecmin(vsupply[first,last]))
  echo tran_{$run}_vddd_pp_mv = $&vpp
  let ir = ir + 1
end
.endc
.end
