replica_tb : PU and PD replica code sweeps, balance codes and steps
* ---------------------------------------------------------------
* replica_tb.sp : replica code sweeps and balance codes
* ---------------------------------------------------------------
.include header.spice
.include spice/replica.sp

* ---- supply and select --------------------------------------------
Vvdd     vdd    0 {vdd}
Vsel     sel    0 0
Vselb    selb   0 {vdd}
Ven      en     0 {vdd}

* ---- codes --------------------------------------------------------
* Each code is one swept source decoded into its bits, so that a DC
* sweep starts every point from the last one. Separate operating points
* fell into gmin stepping at every code and one of them settled at
* -91 V on the PU node without a warning.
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

* ---- replica and reference resistor -------------------------------
Rref     rref   0 {600*rref_scale}
Xrep     pcodeb0 pcodeb1 pcodeb2 pcodeb3 pcodeb4 pcodeb5 pcodeb6
+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6
+ sel selb en rref cmp_in cmp_ref vdd 0 replica

.option reltol=1e-4

.control
* ---- PU sweep, sel low --------------------------------------------
dc vpcode 0.5 127.5 1
let vsup = v(vdd)[0]
let pu_node = v(cmp_in)
let pu_ref = v(cmp_ref)
let pu_current = v(rref)/@rref[resistance]
let pu_ohm = (vsup - v(rref))/pu_current
let pu_fet_siemens = pu_current/(vsup - v(xrep.pu_leg))
let ladder_top_ohm = (vsup - v(xrep.lad_top))/((v(xrep.lad_top) - v(xrep.ref34))/@r.xrep.rlad1[resistance])
let ladder_bottom_ohm = v(xrep.lad_bot)/((v(xrep.ref14) - v(xrep.lad_bot))/@r.xrep.rlad4[resistance])

* zcal ties the PU toward the higher impedance, so its code is the
* last one whose node is still at or below the reference.
let pu_code = -1
let code = 0
while code lt 128
  if pu_node[code] le pu_ref[code]
    let pu_code = code
  end
  let code = code + 1
end
let pu_low = pu_code
if pu_low lt 0
  let pu_low = 0
end
if pu_low gt 126
  let pu_low = 126
end
let pu_node_below_mv = 1000*pu_node[pu_low]
let pu_node_above_mv = 1000*pu_node[pu_low + 1]
let pu_ref_mv = 1000*pu_ref[pu_low]
let r_pu_ohm = pu_ohm[pu_low]
let r_pu_next_ohm = pu_ohm[pu_low + 1]
let pu_crossing = pu_low + (pu_ref[pu_low] - pu_node[pu_low])/(pu_node[pu_low + 1] - pu_node[pu_low])

* Node steps must all be positive, and FET conductance steps, which
* are nearly linear in the code, within 1.5 mean steps.
let pu_rise = pu_node[1,127] - pu_node[0,126]
let pu_step = pu_fet_siemens[1,127] - pu_fet_siemens[0,126]
let pu_mean_step = (pu_fet_siemens[127] - pu_fet_siemens[0])/127
let pu_min_rise_uv = 1e6*vecmin(pu_rise)
let pu_max_step_ratio = vecmax(pu_step)/pu_mean_step
let pu_min_step_ratio = vecmin(pu_step)/pu_mean_step
let pu_monotonic = vecmin(pu_rise) gt 0
let pu_steps_ok = pu_max_step_ratio le 1.5
let pu_node_code0_mv = 1000*pu_node[0]
let pu_node_code127_mv = 1000*pu_node[127]
let r_pu_code0_ohm = pu_ohm[0]
let r_pu_code127_ohm = pu_ohm[127]
let pu_in_range = (pu_code gt 0) and (pu_code lt 127)
let header_ohm = ladder_top_ohm[0]
let footer_ohm = ladder_bottom_ohm[0]
print pu_code pu_in_range pu_crossing pu_ref_mv pu_node_below_mv pu_node_above_mv
print header_ohm footer_ohm
print r_pu_ohm r_pu_next_ohm r_pu_code0_ohm r_pu_code127_ohm
print pu_node_code0_mv pu_node_code127_mv
print pu_monotonic pu_steps_ok pu_min_rise_uv pu_max_step_ratio pu_min_step_ratio

setplot const
let pcode_cal = dc1.pu_low
let supply = dc1.vsup
let level = pcode_cal + 0.5
alter vpcode dc = $&level
alter vsel dc = $&supply
alter vselb dc = 0

* ---- PD sweep, sel high -------------------------------------------
dc vncode 0.5 127.5 1
let pd_node = v(cmp_in)
let pd_ref = v(cmp_ref)
let pd_current = (v(xrep.cp_out) - v(xrep.pd_out))/(@r.xrep.rmid1[resistance] + @r.xrep.rmid2[resistance])
let pd_ohm = v(xrep.pd_out)/pd_current
let copy_ohm = (supply - v(xrep.cp_out))/pd_current
let pd_fet_siemens = pd_current/v(xrep.pd_leg)

* The PD ties toward the lower impedance, so its code is the first one
* whose midpoint is at or below the reference.
let pd_code = 128
let code = 127
while code ge 0
  if pd_node[code] le pd_ref[code]
    let pd_code = code
  end
  let code = code - 1
end
let pd_high = pd_code
if pd_high lt 1
  let pd_high = 1
end
if pd_high gt 127
  let pd_high = 127
end
let pd_node_above_mv = 1000*pd_node[pd_high - 1]
let pd_node_below_mv = 1000*pd_node[pd_high]
let pd_ref_mv = 1000*pd_ref[pd_high]
let r_pd_ohm = pd_ohm[pd_high]
let r_pd_previous_ohm = pd_ohm[pd_high - 1]
let r_pu_copy_ohm = copy_ohm[pd_high]
let pd_crossing = pd_high - 1 + (pd_node[pd_high - 1] - pd_ref[pd_high])/(pd_node[pd_high - 1] - pd_node[pd_high])

let pd_fall = pd_node[0,126] - pd_node[1,127]
let pd_step = pd_fet_siemens[1,127] - pd_fet_siemens[0,126]
let pd_mean_step = (pd_fet_siemens[127] - pd_fet_siemens[0])/127
let pd_min_fall_uv = 1e6*vecmin(pd_fall)
let pd_max_step_ratio = vecmax(pd_step)/pd_mean_step
let pd_min_step_ratio = vecmin(pd_step)/pd_mean_step
let pd_monotonic = vecmin(pd_fall) gt 0
let pd_steps_ok = pd_max_step_ratio le 1.5
let pd_node_code0_mv = 1000*pd_node[0]
let pd_node_code127_mv = 1000*pd_node[127]
let r_pd_code0_ohm = pd_ohm[0]
let r_pd_code127_ohm = pd_ohm[127]
let pd_in_range = (pd_code gt 0) and (pd_code lt 127)
let pu_code_used = pcode_cal
print pd_code pd_in_range pu_code_used pd_crossing pd_ref_mv pd_node_above_mv pd_node_below_mv
print r_pd_ohm r_pd_previous_ohm r_pu_copy_ohm r_pd_code0_ohm r_pd_code127_ohm
print pd_node_code0_mv pd_node_code127_mv
print pd_monotonic pd_steps_ok pd_min_fall_uv pd_max_step_ratio pd_min_step_ratio
.endc
.end
