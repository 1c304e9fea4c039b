driver_tb : driver into 100 ohm, impedance, pad edges and leg gates
* ---------------------------------------------------------------
* driver_tb.sp : both driver sides into 100 ohm differential
* ---------------------------------------------------------------
.include header.spice
.include spice/tapsel.sp
.include spice/predrv.sp
.include spice/sst_leg.sp
.include spice/drv_side.sp
.include spice/driver.sp
.include spice/pad.sp
.include spice/decap.sp

* ---- source buffers -----------------------------------------------
* Two inverters of about the qmux output strength give the data real
* edges and a real source impedance. Each one is four times the buffer
* that drove a single group before, because every data input now loads
* all four groups of a side.
.subckt databuf a y vdd vss
Nn1      m a vss vss  nmos_rvt l=21n nfin=8
Np1      m a vdd vdd  pmos_rvt l=21n nfin=8
Nn2      y m vss vss  nmos_rvt l=21n nfin=16
Np2      y m vdd vdd  pmos_rvt l=21n nfin=16
.ends databuf

* ---- supplies -----------------------------------------------------
Vdd      vdd  0 {vdd}
Lpkg     vdd  vpk 0.3n
Rpkg     vpk  vddd 0.5
Xdecap   vddd 0 decap

* ---- data ---------------------------------------------------------
* Every group steps together at 2.7 ns and 3.2 ns, then a 1010 pattern
* runs from 3.7 ns. The dc values put side P high for the operating points.
* Group release delays are left to bench/release.py, since driver.sp steps all groups at once.
.param tr=10p ui=62.5p
Vdm      sdm  0 dc {vdd} pwl(0 0 2.7n 0 {2.7n+tr} {vdd} 3.2n {vdd} {3.2n+tr} 0 3.7n 0 {3.7n+tr} {vdd} {3.7n+ui} {vdd} {3.7n+ui+tr} 0 {3.7n+2*ui} 0) r=3.7n
Vdmb     sdmb 0 dc 0 pwl(0 {vdd} 2.7n {vdd} {2.7n+tr} 0 3.2n 0 {3.2n+tr} {vdd} 3.7n {vdd} {3.7n+tr} 0 {3.7n+ui} 0 {3.7n+ui+tr} {vdd} {3.7n+2*ui} {vdd}) r=3.7n
Vdpb     sdpb 0 dc {vdd}
Vdp      sdp  0 dc 0

* The buffers invert twice, so each input follows its source.
Xbdm     sdm  dm   vdd 0 databuf
Xbdmb    sdmb dmb  vdd 0 databuf
Xbdpb    sdpb dpb  vdd 0 databuf
Xbdp     sdp  dp   vdd 0 databuf

* ---- static codes -------------------------------------------------
Vsel1    sel1  0 dc 0
Vsel2    sel2  0 dc 0
Vsel3    sel3  0 dc 0
Vsel4    sel4  0 dc 0
Vsel5    sel5  0 dc 0
Vsel6    sel6  0 dc 0
Vsel7    sel7  0 dc 0
Vsel8    sel8  0 dc 0
Vselb1   selb1 0 dc {vdd}
Vselb2   selb2 0 dc {vdd}
Vselb3   selb3 0 dc {vdd}
Vselb4   selb4 0 dc {vdd}
Vselb5   selb5 0 dc {vdd}
Vselb6   selb6 0 dc {vdd}
Vselb7   selb7 0 dc {vdd}
Vselb8   selb8 0 dc {vdd}
* Trim codes from two sources, one code bit a B source, so that the
* code sweep is a dc sweep in which each point starts from the last.
* ncode follows pcode plus noff, which is 0 during the sweep. Code n
* sits at n + 0.5, and the bits that change between n and n + 1 ramp
* together from n + 0.75 to n + 1.25: with plain floor() steps the sweep
* lost the solution at the carry from 31 to 32 at ss_hot and fell to a
* transient operating point.
Vpcode   pcode 0 dc 0.5
Vnoff    noff  0 dc 0
Bncode   ncode 0 V = V(pcode) + V(noff)
Bpc0     pcb0  0 V = {vdd}*(1 - ((1 - min(max((V(pcode) - floor(V(pcode) - 0.5) - 0.75)/0.5, 0), 1))*(floor((floor(V(pcode) - 0.5))/1) - 2*floor((floor(V(pcode) - 0.5))/2)) + min(max((V(pcode) - floor(V(pcode) - 0.5) - 0.75)/0.5, 0), 1)*(floor((floor(V(pcode) - 0.5) + 1)/1) - 2*floor((floor(V(pcode) - 0.5) + 1)/2))))
Bpc1     pcb1  0 V = {vdd}*(1 - ((1 - min(max((V(pcode) - floor(V(pcode) - 0.5) - 0.75)/0.5, 0), 1))*(floor((floor(V(pcode) - 0.5))/2) - 2*floor((floor(V(pcode) - 0.5))/4)) + min(max((V(pcode) - floor(V(pcode) - 0.5) - 0.75)/0.5, 0), 1)*(floor((floor(V(pcode) - 0.5) + 1)/2) - 2*floor((floor(V(pcode) - 0.5) + 1)/4))))
Bpc2     pcb2  0 V = {vdd}*(1 - ((1 - min(max((V(pcode) - floor(V(pcode) - 0.5) - 0.75)/0.5, 0), 1))*(floor((floor(V(pcode) - 0.5))/4) - 2*floor((floor(V(pcode) - 0.5))/8)) + min(max((V(pcode) - floor(V(pcode) - 0.5) - 0.75)/0.5, 0), 1)*(floor((floor(V(pcode) - 0.5) + 1)/4) - 2*floor((floor(V(pcode) - 0.5) + 1)/8))))
Bpc3     pcb3  0 V = {vdd}*(1 - ((1 - min(max((V(pcode) - floor(V(pcode) - 0.5) - 0.75)/0.5, 0), 1))*(floor((floor(V(pcode) - 0.5))/8) - 2*floor((floor(V(pcode) - 0.5))/16)) + min(max((V(pcode) - floor(V(pcode) - 0.5) - 0.75)/0.5, 0), 1)*(floor((floor(V(pcode) - 0.5) + 1)/8) - 2*floor((floor(V(pcode) - 0.5) + 1)/16))))
Bpc4     pcb4  0 V = {vdd}*(1 - ((1 - min(max((V(pcode) - floor(V(pcode) - 0.5) - 0.75)/0.5, 0), 1))*(floor((floor(V(pcode) - 0.5))/16) - 2*floor((floor(V(pcode) - 0.5))/32)) + min(max((V(pcode) - floor(V(pcode) - 0.5) - 0.75)/0.5, 0), 1)*(floor((floor(V(pcode) - 0.5) + 1)/16) - 2*floor((floor(V(pcode) - 0.5) + 1)/32))))
Bpc5     pcb5  0 V = {vdd}*(1 - ((1 - min(max((V(pcode) - floor(V(pcode) - 0.5) - 0.75)/0.5, 0), 1))*(floor((floor(V(pcode) - 0.5))/32) - 2*floor((floor(V(pcode) - 0.5))/64)) + min(max((V(pcode) - floor(V(pcode) - 0.5) - 0.75)/0.5, 0), 1)*(floor((floor(V(pcode) - 0.5) + 1)/32) - 2*floor((floor(V(pcode) - 0.5) + 1)/64))))
Bpc6     pcb6  0 V = {vdd}*(1 - ((1 - min(max((V(pcode) - floor(V(pcode) - 0.5) - 0.75)/0.5, 0), 1))*(floor((floor(V(pcode) - 0.5))/64) - 2*floor((floor(V(pcode) - 0.5))/128)) + min(max((V(pcode) - floor(V(pcode) - 0.5) - 0.75)/0.5, 0), 1)*(floor((floor(V(pcode) - 0.5) + 1)/64) - 2*floor((floor(V(pcode) - 0.5) + 1)/128))))
Bnc0     nc0   0 V = {vdd}*((1 - min(max((V(ncode) - floor(V(ncode) - 0.5) - 0.75)/0.5, 0), 1))*(floor((floor(V(ncode) - 0.5))/1) - 2*floor((floor(V(ncode) - 0.5))/2)) + min(max((V(ncode) - floor(V(ncode) - 0.5) - 0.75)/0.5, 0), 1)*(floor((floor(V(ncode) - 0.5) + 1)/1) - 2*floor((floor(V(ncode) - 0.5) + 1)/2)))
Bnc1     nc1   0 V = {vdd}*((1 - min(max((V(ncode) - floor(V(ncode) - 0.5) - 0.75)/0.5, 0), 1))*(floor((floor(V(ncode) - 0.5))/2) - 2*floor((floor(V(ncode) - 0.5))/4)) + min(max((V(ncode) - floor(V(ncode) - 0.5) - 0.75)/0.5, 0), 1)*(floor((floor(V(ncode) - 0.5) + 1)/2) - 2*floor((floor(V(ncode) - 0.5) + 1)/4)))
Bnc2     nc2   0 V = {vdd}*((1 - min(max((V(ncode) - floor(V(ncode) - 0.5) - 0.75)/0.5, 0), 1))*(floor((floor(V(ncode) - 0.5))/4) - 2*floor((floor(V(ncode) - 0.5))/8)) + min(max((V(ncode) - floor(V(ncode) - 0.5) - 0.75)/0.5, 0), 1)*(floor((floor(V(ncode) - 0.5) + 1)/4) - 2*floor((floor(V(ncode) - 0.5) + 1)/8)))
Bnc3     nc3   0 V = {vdd}*((1 - min(max((V(ncode) - floor(V(ncode) - 0.5) - 0.75)/0.5, 0), 1))*(floor((floor(V(ncode) - 0.5))/8) - 2*floor((floor(V(ncode) - 0.5))/16)) + min(max((V(ncode) - floor(V(ncode) - 0.5) - 0.75)/0.5, 0), 1)*(floor((floor(V(ncode) - 0.5) + 1)/8) - 2*floor((floor(V(ncode) - 0.5) + 1)/16)))
Bnc4     nc4   0 V = {vdd}*((1 - min(max((V(ncode) - floor(V(ncode) - 0.5) - 0.75)/0.5, 0), 1))*(floor((floor(V(ncode) - 0.5))/16) - 2*floor((floor(V(ncode) - 0.5))/32)) + min(max((V(ncode) - floor(V(ncode) - 0.5) - 0.75)/0.5, 0), 1)*(floor((floor(V(ncode) - 0.5) + 1)/16) - 2*floor((floor(V(ncode) - 0.5) + 1)/32)))
Bnc5     nc5   0 V = {vdd}*((1 - min(max((V(ncode) - floor(V(ncode) - 0.5) - 0.75)/0.5, 0), 1))*(floor((floor(V(ncode) - 0.5))/32) - 2*floor((floor(V(ncode) - 0.5))/64)) + min(max((V(ncode) - floor(V(ncode) - 0.5) - 0.75)/0.5, 0), 1)*(floor((floor(V(ncode) - 0.5) + 1)/32) - 2*floor((floor(V(ncode) - 0.5) + 1)/64)))
Bnc6     nc6   0 V = {vdd}*((1 - min(max((V(ncode) - floor(V(ncode) - 0.5) - 0.75)/0.5, 0), 1))*(floor((floor(V(ncode) - 0.5))/64) - 2*floor((floor(V(ncode) - 0.5))/128)) + min(max((V(ncode) - floor(V(ncode) - 0.5) - 0.75)/0.5, 0), 1)*(floor((floor(V(ncode) - 0.5) + 1)/64) - 2*floor((floor(V(ncode) - 0.5) + 1)/128)))
Vhigh    high  0 dc {vdd}

* ---- driver, pads and load ----------------------------------------
* Release codes 0 to 3 for groups 0 to 3, every group active.
Xdrv     dm dmb dp dpb
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8
+ pcb0 pcb1 pcb2 pcb3 pcb4 pcb5 pcb6 nc0 nc1 nc2 nc3 nc4 nc5 nc6
+ 0 0 high 0 0 high high high vddd vddd vddd vddd
+ padp padn vddd 0 driver
Xpadp    padp 0 pad
Xpadn    padn 0 pad
Rloadp   padp cm 50
Rloadn   padn cm 50

* ---- pre-driver starting levels ------------------------------------
* The parking stages and the release loads' channel nodes at their rails,
* and the release bits' complements at codes 0 to 3. These hold in every
* data state, so they serve the sweep and the transient alike. Without
* them the transient's operating point at tt failed gmin and source
* stepping once the PMOS release loads were added.
.nodeset v(xdrv.xsidep.xg0main_drv.n1)=0 v(xdrv.xsidep.xg0main_drv.p1)={vdd} v(xdrv.xsidep.xg0main_drv.up)=0 v(xdrv.xsidep.xg0main_drv.c0)=0 v(xdrv.xsidep.xg0main_drv.c1)=0 v(xdrv.xsidep.xg0main_drv.d0)={vdd} v(xdrv.xsidep.xg0main_drv.d1)={vdd} v(xdrv.xsidep.xg0main_drv.rel0b)={vdd} v(xdrv.xsidep.xg0main_drv.rel1b)={vdd}
.nodeset v(xdrv.xsidep.xg0ffe1_drv.n1)=0 v(xdrv.xsidep.xg0ffe1_drv.p1)={vdd} v(xdrv.xsidep.xg0ffe1_drv.up)=0 v(xdrv.xsidep.xg0ffe1_drv.c0)=0 v(xdrv.xsidep.xg0ffe1_drv.c1)=0 v(xdrv.xsidep.xg0ffe1_drv.d0)={vdd} v(xdrv.xsidep.xg0ffe1_drv.d1)={vdd} v(xdrv.xsidep.xg0ffe1_drv.rel0b)={vdd} v(xdrv.xsidep.xg0ffe1_drv.rel1b)={vdd}
.nodeset v(xdrv.xsidep.xg0ffe8_drv.n1)=0 v(xdrv.xsidep.xg0ffe8_drv.p1)={vdd} v(xdrv.xsidep.xg0ffe8_drv.up)=0 v(xdrv.xsidep.xg0ffe8_drv.c0)=0 v(xdrv.xsidep.xg0ffe8_drv.c1)=0 v(xdrv.xsidep.xg0ffe8_drv.d0)={vdd} v(xdrv.xsidep.xg0ffe8_drv.d1)={vdd} v(xdrv.xsidep.xg0ffe8_drv.rel0b)={vdd} v(xdrv.xsidep.xg0ffe8_drv.rel1b)={vdd}
.nodeset v(xdrv.xsidep.xg1main_drv.n1)=0 v(xdrv.xsidep.xg1main_drv.p1)={vdd} v(xdrv.xsidep.xg1main_drv.up)=0 v(xdrv.xsidep.xg1main_drv.c0)=0 v(xdrv.xsidep.xg1main_drv.c1)=0 v(xdrv.xsidep.xg1main_drv.d0)={vdd} v(xdrv.xsidep.xg1main_drv.d1)={vdd} v(xdrv.xsidep.xg1main_drv.rel0b)=0 v(xdrv.xsidep.xg1main_drv.rel1b)={vdd}
.nodeset v(xdrv.xsidep.xg1ffe2_drv.n1)=0 v(xdrv.xsidep.xg1ffe2_drv.p1)={vdd} v(xdrv.xsidep.xg1ffe2_drv.up)=0 v(xdrv.xsidep.xg1ffe2_drv.c0)=0 v(xdrv.xsidep.xg1ffe2_drv.c1)=0 v(xdrv.xsidep.xg1ffe2_drv.d0)={vdd} v(xdrv.xsidep.xg1ffe2_drv.d1)={vdd} v(xdrv.xsidep.xg1ffe2_drv.rel0b)=0 v(xdrv.xsidep.xg1ffe2_drv.rel1b)={vdd}
.nodeset v(xdrv.xsidep.xg1ffe7_drv.n1)=0 v(xdrv.xsidep.xg1ffe7_drv.p1)={vdd} v(xdrv.xsidep.xg1ffe7_drv.up)=0 v(xdrv.xsidep.xg1ffe7_drv.c0)=0 v(xdrv.xsidep.xg1ffe7_drv.c1)=0 v(xdrv.xsidep.xg1ffe7_drv.d0)={vdd} v(xdrv.xsidep.xg1ffe7_drv.d1)={vdd} v(xdrv.xsidep.xg1ffe7_drv.rel0b)=0 v(xdrv.xsidep.xg1ffe7_drv.rel1b)={vdd}
.nodeset v(xdrv.xsidep.xg2main_drv.n1)=0 v(xdrv.xsidep.xg2main_drv.p1)={vdd} v(xdrv.xsidep.xg2main_drv.up)=0 v(xdrv.xsidep.xg2main_drv.c0)=0 v(xdrv.xsidep.xg2main_drv.c1)=0 v(xdrv.xsidep.xg2main_drv.d0)={vdd} v(xdrv.xsidep.xg2main_drv.d1)={vdd} v(xdrv.xsidep.xg2main_drv.rel0b)={vdd} v(xdrv.xsidep.xg2main_drv.rel1b)=0
.nodeset v(xdrv.xsidep.xg2ffe3_drv.n1)=0 v(xdrv.xsidep.xg2ffe3_drv.p1)={vdd} v(xdrv.xsidep.xg2ffe3_drv.up)=0 v(xdrv.xsidep.xg2ffe3_drv.c0)=0 v(xdrv.xsidep.xg2ffe3_drv.c1)=0 v(xdrv.xsidep.xg2ffe3_drv.d0)={vdd} v(xdrv.xsidep.xg2ffe3_drv.d1)={vdd} v(xdrv.xsidep.xg2ffe3_drv.rel0b)={vdd} v(xdrv.xsidep.xg2ffe3_drv.rel1b)=0
.nodeset v(xdrv.xsidep.xg2ffe6_drv.n1)=0 v(xdrv.xsidep.xg2ffe6_drv.p1)={vdd} v(xdrv.xsidep.xg2ffe6_drv.up)=0 v(xdrv.xsidep.xg2ffe6_drv.c0)=0 v(xdrv.xsidep.xg2ffe6_drv.c1)=0 v(xdrv.xsidep.xg2ffe6_drv.d0)={vdd} v(xdrv.xsidep.xg2ffe6_drv.d1)={vdd} v(xdrv.xsidep.xg2ffe6_drv.rel0b)={vdd} v(xdrv.xsidep.xg2ffe6_drv.rel1b)=0
.nodeset v(xdrv.xsidep.xg3main_drv.n1)=0 v(xdrv.xsidep.xg3main_drv.p1)={vdd} v(xdrv.xsidep.xg3main_drv.up)=0 v(xdrv.xsidep.xg3main_drv.c0)=0 v(xdrv.xsidep.xg3main_drv.c1)=0 v(xdrv.xsidep.xg3main_drv.d0)={vdd} v(xdrv.xsidep.xg3main_drv.d1)={vdd} v(xdrv.xsidep.xg3main_drv.rel0b)=0 v(xdrv.xsidep.xg3main_drv.rel1b)=0
.nodeset v(xdrv.xsidep.xg3ffe4_drv.n1)=0 v(xdrv.xsidep.xg3ffe4_drv.p1)={vdd} v(xdrv.xsidep.xg3ffe4_drv.up)=0 v(xdrv.xsidep.xg3ffe4_drv.c0)=0 v(xdrv.xsidep.xg3ffe4_drv.c1)=0 v(xdrv.xsidep.xg3ffe4_drv.d0)={vdd} v(xdrv.xsidep.xg3ffe4_drv.d1)={vdd} v(xdrv.xsidep.xg3ffe4_drv.rel0b)=0 v(xdrv.xsidep.xg3ffe4_drv.rel1b)=0
.nodeset v(xdrv.xsidep.xg3ffe5_drv.n1)=0 v(xdrv.xsidep.xg3ffe5_drv.p1)={vdd} v(xdrv.xsidep.xg3ffe5_drv.up)=0 v(xdrv.xsidep.xg3ffe5_drv.c0)=0 v(xdrv.xsidep.xg3ffe5_drv.c1)=0 v(xdrv.xsidep.xg3ffe5_drv.d0)={vdd} v(xdrv.xsidep.xg3ffe5_drv.d1)={vdd} v(xdrv.xsidep.xg3ffe5_drv.rel0b)=0 v(xdrv.xsidep.xg3ffe5_drv.rel1b)=0
.nodeset v(xdrv.xsiden.xg0main_drv.n1)=0 v(xdrv.xsiden.xg0main_drv.p1)={vdd} v(xdrv.xsiden.xg0main_drv.up)=0 v(xdrv.xsiden.xg0main_drv.c0)=0 v(xdrv.xsiden.xg0main_drv.c1)=0 v(xdrv.xsiden.xg0main_drv.d0)={vdd} v(xdrv.xsiden.xg0main_drv.d1)={vdd} v(xdrv.xsiden.xg0main_drv.rel0b)={vdd} v(xdrv.xsiden.xg0main_drv.rel1b)={vdd}
.nodeset v(xdrv.xsiden.xg0ffe1_drv.n1)=0 v(xdrv.xsiden.xg0ffe1_drv.p1)={vdd} v(xdrv.xsiden.xg0ffe1_drv.up)=0 v(xdrv.xsiden.xg0ffe1_drv.c0)=0 v(xdrv.xsiden.xg0ffe1_drv.c1)=0 v(xdrv.xsiden.xg0ffe1_drv.d0)={vdd} v(xdrv.xsiden.xg0ffe1_drv.d1)={vdd} v(xdrv.xsiden.xg0ffe1_drv.rel0b)={vdd} v(xdrv.xsiden.xg0ffe1_drv.rel1b)={vdd}
.nodeset v(xdrv.xsiden.xg0ffe8_drv.n1)=0 v(xdrv.xsiden.xg0ffe8_drv.p1)={vdd} v(xdrv.xsiden.xg0ffe8_drv.up)=0 v(xdrv.xsiden.xg0ffe8_drv.c0)=0 v(xdrv.xsiden.xg0ffe8_drv.c1)=0 v(xdrv.xsiden.xg0ffe8_drv.d0)={vdd} v(xdrv.xsiden.xg0ffe8_drv.d1)={vdd} v(xdrv.xsiden.xg0ffe8_drv.rel0b)={vdd} v(xdrv.xsiden.xg0ffe8_drv.rel1b)={vdd}
.nodeset v(xdrv.xsiden.xg1main_drv.n1)=0 v(xdrv.xsiden.xg1main_drv.p1)={vdd} v(xdrv.xsiden.xg1main_drv.up)=0 v(xdrv.xsiden.xg1main_drv.c0)=0 v(xdrv.xsiden.xg1main_drv.c1)=0 v(xdrv.xsiden.xg1main_drv.d0)={vdd} v(xdrv.xsiden.xg1main_drv.d1)={vdd} v(xdrv.xsiden.xg1main_drv.rel0b)=0 v(xdrv.xsiden.xg1main_drv.rel1b)={vdd}
.nodeset v(xdrv.xsiden.xg1ffe2_drv.n1)=0 v(xdrv.xsiden.xg1ffe2_drv.p1)={vdd} v(xdrv.xsiden.xg1ffe2_drv.up)=0 v(xdrv.xsiden.xg1ffe2_drv.c0)=0 v(xdrv.xsiden.xg1ffe2_drv.c1)=0 v(xdrv.xsiden.xg1ffe2_drv.d0)={vdd} v(xdrv.xsiden.xg1ffe2_drv.d1)={vdd} v(xdrv.xsiden.xg1ffe2_drv.rel0b)=0 v(xdrv.xsiden.xg1ffe2_drv.rel1b)={vdd}
.nodeset v(xdrv.xsiden.xg1ffe7_drv.n1)=0 v(xdrv.xsiden.xg1ffe7_drv.p1)={vdd} v(xdrv.xsiden.xg1ffe7_drv.up)=0 v(xdrv.xsiden.xg1ffe7_drv.c0)=0 v(xdrv.xsiden.xg1ffe7_drv.c1)=0 v(xdrv.xsiden.xg1ffe7_drv.d0)={vdd} v(xdrv.xsiden.xg1ffe7_drv.d1)={vdd} v(xdrv.xsiden.xg1ffe7_drv.rel0b)=0 v(xdrv.xsiden.xg1ffe7_drv.rel1b)={vdd}
.nodeset v(xdrv.xsiden.xg2main_drv.n1)=0 v(xdrv.xsiden.xg2main_drv.p1)={vdd} v(xdrv.xsiden.xg2main_drv.up)=0 v(xdrv.xsiden.xg2main_drv.c0)=0 v(xdrv.xsiden.xg2main_drv.c1)=0 v(xdrv.xsiden.xg2main_drv.d0)={vdd} v(xdrv.xsiden.xg2main_drv.d1)={vdd} v(xdrv.xsiden.xg2main_drv.rel0b)={vdd} v(xdrv.xsiden.xg2main_drv.rel1b)=0
.nodeset v(xdrv.xsiden.xg2ffe3_drv.n1)=0 v(xdrv.xsiden.xg2ffe3_drv.p1)={vdd} v(xdrv.xsiden.xg2ffe3_drv.up)=0 v(xdrv.xsiden.xg2ffe3_drv.c0)=0 v(xdrv.xsiden.xg2ffe3_drv.c1)=0 v(xdrv.xsiden.xg2ffe3_drv.d0)={vdd} v(xdrv.xsiden.xg2ffe3_drv.d1)={vdd} v(xdrv.xsiden.xg2ffe3_drv.rel0b)={vdd} v(xdrv.xsiden.xg2ffe3_drv.rel1b)=0
.nodeset v(xdrv.xsiden.xg2ffe6_drv.n1)=0 v(xdrv.xsiden.xg2ffe6_drv.p1)={vdd} v(xdrv.xsiden.xg2ffe6_drv.up)=0 v(xdrv.xsiden.xg2ffe6_drv.c0)=0 v(xdrv.xsiden.xg2ffe6_drv.c1)=0 v(xdrv.xsiden.xg2ffe6_drv.d0)={vdd} v(xdrv.xsiden.xg2ffe6_drv.d1)={vdd} v(xdrv.xsiden.xg2ffe6_drv.rel0b)={vdd} v(xdrv.xsiden.xg2ffe6_drv.rel1b)=0
.nodeset v(xdrv.xsiden.xg3main_drv.n1)=0 v(xdrv.xsiden.xg3main_drv.p1)={vdd} v(xdrv.xsiden.xg3main_drv.up)=0 v(xdrv.xsiden.xg3main_drv.c0)=0 v(xdrv.xsiden.xg3main_drv.c1)=0 v(xdrv.xsiden.xg3main_drv.d0)={vdd} v(xdrv.xsiden.xg3main_drv.d1)={vdd} v(xdrv.xsiden.xg3main_drv.rel0b)=0 v(xdrv.xsiden.xg3main_drv.rel1b)=0
.nodeset v(xdrv.xsiden.xg3ffe4_drv.n1)=0 v(xdrv.xsiden.xg3ffe4_drv.p1)={vdd} v(xdrv.xsiden.xg3ffe4_drv.up)=0 v(xdrv.xsiden.xg3ffe4_drv.c0)=0 v(xdrv.xsiden.xg3ffe4_drv.c1)=0 v(xdrv.xsiden.xg3ffe4_drv.d0)={vdd} v(xdrv.xsiden.xg3ffe4_drv.d1)={vdd} v(xdrv.xsiden.xg3ffe4_drv.rel0b)=0 v(xdrv.xsiden.xg3ffe4_drv.rel1b)=0
.nodeset v(xdrv.xsiden.xg3ffe5_drv.n1)=0 v(xdrv.xsiden.xg3ffe5_drv.p1)={vdd} v(xdrv.xsiden.xg3ffe5_drv.up)=0 v(xdrv.xsiden.xg3ffe5_drv.c0)=0 v(xdrv.xsiden.xg3ffe5_drv.c1)=0 v(xdrv.xsiden.xg3ffe5_drv.d0)={vdd} v(xdrv.xsiden.xg3ffe5_drv.d1)={vdd} v(xdrv.xsiden.xg3ffe5_drv.rel0b)=0 v(xdrv.xsiden.xg3ffe5_drv.rel1b)=0

* ---- transient starting levels ------------------------------------
* The transient starts with side P low and side N high at FFE code 0,
* the other way round from the sweep, so its tapsel outputs and
* pre-driver stages are held at those levels while its operating point
* solves and are then let go. With the nodesets alone that point took
* source stepping at tt after gmin stepping failed.
.ic v(xdrv.xsidep.g0main_in)=0 v(xdrv.xsidep.xg0main_drv.x1)={vdd} v(xdrv.xsidep.xg0main_drv.x2)=0 v(xdrv.xsidep.xg0main_drv.dummy)=0 v(xdrv.xsidep.g0main_gate)={vdd}
.ic v(xdrv.xsidep.g0ffe1_in)=0 v(xdrv.xsidep.xg0ffe1_drv.x1)={vdd} v(xdrv.xsidep.xg0ffe1_drv.x2)=0 v(xdrv.xsidep.xg0ffe1_drv.dummy)=0 v(xdrv.xsidep.g0ffe1_gate)={vdd}
.ic v(xdrv.xsidep.g0ffe8_in)=0 v(xdrv.xsidep.xg0ffe8_drv.x1)={vdd} v(xdrv.xsidep.xg0ffe8_drv.x2)=0 v(xdrv.xsidep.xg0ffe8_drv.dummy)=0 v(xdrv.xsidep.g0ffe8_gate)={vdd}
.ic v(xdrv.xsidep.g1main_in)=0 v(xdrv.xsidep.xg1main_drv.x1)={vdd} v(xdrv.xsidep.xg1main_drv.x2)=0 v(xdrv.xsidep.xg1main_drv.dummy)=0 v(xdrv.xsidep.g1main_gate)={vdd}
.ic v(xdrv.xsidep.g1ffe2_in)=0 v(xdrv.xsidep.xg1ffe2_drv.x1)={vdd} v(xdrv.xsidep.xg1ffe2_drv.x2)=0 v(xdrv.xsidep.xg1ffe2_drv.dummy)=0 v(xdrv.xsidep.g1ffe2_gate)={vdd}
.ic v(xdrv.xsidep.g1ffe7_in)=0 v(xdrv.xsidep.xg1ffe7_drv.x1)={vdd} v(xdrv.xsidep.xg1ffe7_drv.x2)=0 v(xdrv.xsidep.xg1ffe7_drv.dummy)=0 v(xdrv.xsidep.g1ffe7_gate)={vdd}
.ic v(xdrv.xsidep.g2main_in)=0 v(xdrv.xsidep.xg2main_drv.x1)={vdd} v(xdrv.xsidep.xg2main_drv.x2)=0 v(xdrv.xsidep.xg2main_drv.dummy)=0 v(xdrv.xsidep.g2main_gate)={vdd}
.ic v(xdrv.xsidep.g2ffe3_in)=0 v(xdrv.xsidep.xg2ffe3_drv.x1)={vdd} v(xdrv.xsidep.xg2ffe3_drv.x2)=0 v(xdrv.xsidep.xg2ffe3_drv.dummy)=0 v(xdrv.xsidep.g2ffe3_gate)={vdd}
.ic v(xdrv.xsidep.g2ffe6_in)=0 v(xdrv.xsidep.xg2ffe6_drv.x1)={vdd} v(xdrv.xsidep.xg2ffe6_drv.x2)=0 v(xdrv.xsidep.xg2ffe6_drv.dummy)=0 v(xdrv.xsidep.g2ffe6_gate)={vdd}
.ic v(xdrv.xsidep.g3main_in)=0 v(xdrv.xsidep.xg3main_drv.x1)={vdd} v(xdrv.xsidep.xg3main_drv.x2)=0 v(xdrv.xsidep.xg3main_drv.dummy)=0 v(xdrv.xsidep.g3main_gate)={vdd}
.ic v(xdrv.xsidep.g3ffe4_in)=0 v(xdrv.xsidep.xg3ffe4_drv.x1)={vdd} v(xdrv.xsidep.xg3ffe4_drv.x2)=0 v(xdrv.xsidep.xg3ffe4_drv.dummy)=0 v(xdrv.xsidep.g3ffe4_gate)={vdd}
.ic v(xdrv.xsidep.g3ffe5_in)=0 v(xdrv.xsidep.xg3ffe5_drv.x1)={vdd} v(xdrv.xsidep.xg3ffe5_drv.x2)=0 v(xdrv.xsidep.xg3ffe5_drv.dummy)=0 v(xdrv.xsidep.g3ffe5_gate)={vdd}
.ic v(xdrv.xsiden.g0main_in)={vdd} v(xdrv.xsiden.xg0main_drv.x1)=0 v(xdrv.xsiden.xg0main_drv.x2)={vdd} v(xdrv.xsiden.xg0main_drv.dummy)={vdd} v(xdrv.xsiden.g0main_gate)=0
.ic v(xdrv.xsiden.g0ffe1_in)={vdd} v(xdrv.xsiden.xg0ffe1_drv.x1)=0 v(xdrv.xsiden.xg0ffe1_drv.x2)={vdd} v(xdrv.xsiden.xg0ffe1_drv.dummy)={vdd} v(xdrv.xsiden.g0ffe1_gate)=0
.ic v(xdrv.xsiden.g0ffe8_in)={vdd} v(xdrv.xsiden.xg0ffe8_drv.x1)=0 v(xdrv.xsiden.xg0ffe8_drv.x2)={vdd} v(xdrv.xsiden.xg0ffe8_drv.dummy)={vdd} v(xdrv.xsiden.g0ffe8_gate)=0
.ic v(xdrv.xsiden.g1main_in)={vdd} v(xdrv.xsiden.xg1main_drv.x1)=0 v(xdrv.xsiden.xg1main_drv.x2)={vdd} v(xdrv.xsiden.xg1main_drv.dummy)={vdd} v(xdrv.xsiden.g1main_gate)=0
.ic v(xdrv.xsiden.g1ffe2_in)={vdd} v(xdrv.xsiden.xg1ffe2_drv.x1)=0 v(xdrv.xsiden.xg1ffe2_drv.x2)={vdd} v(xdrv.xsiden.xg1ffe2_drv.dummy)={vdd} v(xdrv.xsiden.g1ffe2_gate)=0
.ic v(xdrv.xsiden.g1ffe7_in)={vdd} v(xdrv.xsiden.xg1ffe7_drv.x1)=0 v(xdrv.xsiden.xg1ffe7_drv.x2)={vdd} v(xdrv.xsiden.xg1ffe7_drv.dummy)={vdd} v(xdrv.xsiden.g1ffe7_gate)=0
.ic v(xdrv.xsiden.g2main_in)={vdd} v(xdrv.xsiden.xg2main_drv.x1)=0 v(xdrv.xsiden.xg2main_drv.x2)={vdd} v(xdrv.xsiden.xg2main_drv.dummy)={vdd} v(xdrv.xsiden.g2main_gate)=0
.ic v(xdrv.xsiden.g2ffe3_in)={vdd} v(xdrv.xsiden.xg2ffe3_drv.x1)=0 v(xdrv.xsiden.xg2ffe3_drv.x2)={vdd} v(xdrv.xsiden.xg2ffe3_drv.dummy)={vdd} v(xdrv.xsiden.g2ffe3_gate)=0
.ic v(xdrv.xsiden.g2ffe6_in)={vdd} v(xdrv.xsiden.xg2ffe6_drv.x1)=0 v(xdrv.xsiden.xg2ffe6_drv.x2)={vdd} v(xdrv.xsiden.xg2ffe6_drv.dummy)={vdd} v(xdrv.xsiden.g2ffe6_gate)=0
.ic v(xdrv.xsiden.g3main_in)={vdd} v(xdrv.xsiden.xg3main_drv.x1)=0 v(xdrv.xsiden.xg3main_drv.x2)={vdd} v(xdrv.xsiden.xg3main_drv.dummy)={vdd} v(xdrv.xsiden.g3main_gate)=0
.ic v(xdrv.xsiden.g3ffe4_in)={vdd} v(xdrv.xsiden.xg3ffe4_drv.x1)=0 v(xdrv.xsiden.xg3ffe4_drv.x2)={vdd} v(xdrv.xsiden.xg3ffe4_drv.dummy)={vdd} v(xdrv.xsiden.g3ffe4_gate)=0
.ic v(xdrv.xsiden.g3ffe5_in)={vdd} v(xdrv.xsiden.xg3ffe5_drv.x1)=0 v(xdrv.xsiden.xg3ffe5_drv.x2)={vdd} v(xdrv.xsiden.xg3ffe5_drv.dummy)={vdd} v(xdrv.xsiden.g3ffe5_gate)=0

* A 100 Mohm shunt holds the floating switched-load and stack nodes.
* Gmin stepping stays on, because source stepping alone failed on some
* codes and FFE states. At 1 Gohm the FFE code 8 operating points failed
* at tt after the earlier ones, and 100 Mohm moves the levels by 0.01 %.
.option rshunt=1e8

.control
* ---- code sweep at the DC output level ----------------------------
* Side P drives high and side N low, so P shows the pull-up and N the
* pull-down. pcode and ncode step together from 0 to 127.
dc vpcode 0.5 127.5 0.25
let iload = (v(padp) - v(padn))/100
let zpu_sweep = (v(vddd) - v(padp))/iload
let zpd_sweep = v(padn)/iload
let vsup_sweep = v(vdd)
setplot const
let vsup = dc1.vsup_sweep[0]
let zpu = vector(128)
let zpd = vector(128)
let code = 0
while code < 128
  let point = 4*code
  let zpu[code] = dc1.zpu_sweep[point]
  let zpd[code] = dc1.zpd_sweep[point]
  let code = code + 1
end
destroy dc1

* ---- codes nearest 50 ohm -----------------------------------------
setplot const
let errpu = abs(zpu - 50)
let errpd = abs(zpd - 50)
let code_pu_50 = 0
let code_pd_50 = 0
let code = 0
while code < 128
  if errpu[code] < errpu[code_pu_50]
    let code_pu_50 = code
  end
  if errpd[code] < errpd[code_pd_50]
    let code_pd_50 = code
  end
  let code = code + 1
end
let z_pu_ohm = zpu[code_pu_50]
let z_pd_ohm = zpd[code_pd_50]
let z_pu_code0_ohm = zpu[0]
let z_pu_code127_ohm = zpu[127]
let z_pd_code0_ohm = zpd[0]
let z_pd_code127_ohm = zpd[127]

* Impedance must fall at every code step.
let steppu = zpu[0,126] - zpu[1,127]
let steppd = zpd[0,126] - zpd[1,127]
let min_step_pu_ohm = vecmin(steppu)
let min_step_pd_ohm = vecmin(steppd)
let max_step_pu_pct = 100*vecmax(steppu/zpu[1,127])
let max_step_pd_pct = 100*vecmax(steppd/zpd[1,127])
print code_pu_50 code_pd_50 z_pu_ohm z_pd_ohm
print z_pu_code0_ohm z_pu_code127_ohm z_pd_code0_ohm z_pd_code127_ohm
print min_step_pu_ohm min_step_pd_ohm max_step_pu_pct max_step_pd_pct

* ---- codes nearest 50 ohm for the transient ----------------------
let pcode_set = code_pu_50 + 0.5
let ncode_offset = code_pd_50 - code_pu_50
alter vpcode dc = $&pcode_set
alter vnoff dc = $&ncode_offset

* ---- transient at FFE code 0 ------------------------------------------
alter vsel1 dc = 0
alter vselb1 dc = $&vsup
alter vsel2 dc = 0
alter vselb2 dc = $&vsup
alter vsel3 dc = 0
alter vselb3 dc = $&vsup
alter vsel4 dc = 0
alter vselb4 dc = $&vsup
alter vsel5 dc = 0
alter vselb5 dc = $&vsup
alter vsel6 dc = 0
alter vselb6 dc = $&vsup
alter vsel7 dc = 0
alter vselb7 dc = $&vsup
alter vsel8 dc = 0
alter vselb8 dc = $&vsup
alter vdpb dc = 0
alter vdp dc = $&vsup
tran 1p 5n 0 1p
let vdiff = v(padp) - v(padn)
let half = vsup/2

* ---- leg gate edges ----------------------------------------------
* Every group steps on the same data edges, so side P's gates fall after
* dm rises at 2.7 ns and rise after it falls at 3.2 ns. Every result
* starts at -1, because a failed meas keeps its old value and would pass
* a stale edge on.
let missing = 0
let tfall = 2.7e-9
let trise = 3.2e-9
let tend = 3.7e-9
let tin_rise = -1
let tin_fall = -1
meas tran tin_rise when v(dm)=$&half rise=1 from=$&tfall to=$&trise
meas tran tin_fall when v(dm)=$&half fall=1 from=$&trise to=$&tend
if min(tin_rise, tin_fall) < 0
  echo "error: data input edge not found"
  let missing = 1
end
let position = 0
foreach gate g0main g0ffe1 g0ffe8 g1main g1ffe2 g1ffe7 g2main g2ffe3 g2ffe6 g3main g3ffe4 g3ffe5
  let group = floor(position/3)
  let vtop = -1
  let vbottom = -1
  meas tran vtop find v(xdrv.xsidep.{$gate}_gate) at=$&tfall
  meas tran vbottom find v(xdrv.xsidep.{$gate}_gate) at=$&trise
  if vtop - vbottom < vsup/2
    echo "error: leg gate $gate does not switch"
    let missing = 1
  end
  let v20 = vbottom + 0.2*(vtop - vbottom)
  let v50 = vbottom + 0.5*(vtop - vbottom)
  let v80 = vbottom + 0.8*(vtop - vbottom)
  let t80f = -1
  let t50f = -1
  let t20f = -1
  let t20r = -1
  let t50r = -1
  let t80r = -1
  meas tran t80f when v(xdrv.xsidep.{$gate}_gate)=$&v80 fall=1 from=$&tfall to=$&trise
  meas tran t50f when v(xdrv.xsidep.{$gate}_gate)=$&v50 fall=1 from=$&tfall to=$&trise
  meas tran t20f when v(xdrv.xsidep.{$gate}_gate)=$&v20 fall=1 from=$&tfall to=$&trise
  meas tran t20r when v(xdrv.xsidep.{$gate}_gate)=$&v20 rise=1 from=$&trise to=$&tend
  meas tran t50r when v(xdrv.xsidep.{$gate}_gate)=$&v50 rise=1 from=$&trise to=$&tend
  meas tran t80r when v(xdrv.xsidep.{$gate}_gate)=$&v80 rise=1 from=$&trise to=$&tend
  let first = min(min(t80f, t50f), min(t20f, t20r))
  if min(first, min(t50r, t80r)) < 0
    echo "error: leg gate $gate edge not found"
    let missing = 1
  end
  let {$gate}_fall_ps = 1e12*(t20f - t80f)
  let {$gate}_rise_ps = 1e12*(t80r - t20r)
  let mismatch = abs(100*({$gate}_rise_ps - {$gate}_fall_ps)/{$gate}_fall_ps)

  if position = 3*group
    let g{$&group}main_delay_fall_ps = 1e12*(t50f - tin_rise)
    let g{$&group}main_delay_rise_ps = 1e12*(t50r - tin_fall)
    let tmain_fall = t50f
    let tmain_rise = t50r
    let skew_worst = 0
    let mismatch_worst = mismatch
  else
    let {$gate}_skew_fall_ps = 1e12*(t50f - tmain_fall)
    let {$gate}_skew_rise_ps = 1e12*(t50r - tmain_rise)
    let skew_worst = max(skew_worst, abs({$gate}_skew_fall_ps))
    let skew_worst = max(skew_worst, abs({$gate}_skew_rise_ps))
    let mismatch_worst = max(mismatch_worst, mismatch)
  end
  let g{$&group}_skew_ps = skew_worst
  let g{$&group}_rise_fall_pct = mismatch_worst
  let position = position + 1
end

if missing
  echo "error: leg gate figures withheld"
else
  foreach g 0 1 2 3
    print g{$g}main_delay_fall_ps g{$g}main_delay_rise_ps
  end
  foreach gate g0main g0ffe1 g0ffe8 g1main g1ffe2 g1ffe7 g2main g2ffe3 g2ffe6 g3main g3ffe4 g3ffe5
    print {$gate}_rise_ps {$gate}_fall_ps
  end
  foreach gate g0ffe1 g0ffe8 g1ffe2 g1ffe7 g2ffe3 g2ffe6 g3ffe4 g3ffe5
    print {$gate}_skew_fall_ps {$gate}_skew_rise_ps
  end
  print g0_skew_ps g1_skew_ps g2_skew_ps g3_skew_ps
  print g0_rise_fall_pct g1_rise_fall_pct g2_rise_fall_pct g3_rise_fall_pct
end

* ---- edge at the pad ----------------------------------------------
* The same steps at the differential pad, each time starting at -1.
let vlow = -1
let vhigh = -1
meas tran vlow find vdiff at=2.69n
meas tran vhigh find vdiff at=3.19n
let v20 = vlow + 0.2*(vhigh - vlow)
let v50 = vlow + 0.5*(vhigh - vlow)
let v80 = vlow + 0.8*(vhigh - vlow)
let t20r = -1
let t50r = -1
let t80r = -1
let t80f = -1
let t20f = -1
meas tran t20r when vdiff=$&v20 rise=1 from=2.7n to=3.2n
meas tran t50r when vdiff=$&v50 rise=1 from=2.7n to=3.2n
meas tran t80r when vdiff=$&v80 rise=1 from=2.7n to=3.2n
meas tran t80f when vdiff=$&v80 fall=1 from=3.2n to=3.7n
meas tran t20f when vdiff=$&v20 fall=1 from=3.2n to=3.7n
if vhigh - vlow < vsup/2
  echo "error: pad does not switch"
else
  if min(min(t20r, t50r), min(t80r, min(t80f, t20f))) < 0
    echo "error: pad edge not found"
  else
    let rise_20_80_ps = 1e12*(t80r - t20r)
    let fall_80_20_ps = 1e12*(t20f - t80f)
    let delay_ps = 1e12*(t50r - tin_rise)
    let swing_tran_mvpp = 2000*(vhigh - vlow)/2
    print rise_20_80_ps fall_80_20_ps swing_tran_mvpp delay_ps
  end
end

* ---- driver supply ------------------------------------------------
* The currents start at +1 A, because a supply that sources reads negative.
let idd_static = 1
let idd_1010 = 1
let vddd_max = -1
let vddd_min = -1
meas tran idd_static find i(vdd) at=3.19n
meas tran idd_1010 avg i(vdd) from=4n to=5n
meas tran vddd_max max v(vddd) from=4n to=5n
meas tran vddd_min min v(vddd) from=4n to=5n
if min(vddd_max, vddd_min) < 0 | max(idd_static, idd_1010) > 0
  echo "error: driver supply not measured"
else
  let idd_static_ma = -1000*idd_static
  let idd_1010_ma = -1000*idd_1010
  let vddd_pp_1010_mv = 1000*(vddd_max - vddd_min)
  print idd_static_ma idd_1010_ma vddd_pp_1010_mv
end
.endc
.end
