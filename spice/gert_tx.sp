* ---------------------------------------------------------------
* gert_tx.sp : transmitter slice, 8:4 stage to the pads
* ---------------------------------------------------------------
* Levels above the leaves only. Decks include the leaves, ser84.sp,
* mux41.sp, drv_side.sp and driver.sp ahead of this file.

.subckt gert_tx ckin0 ckin1 ckin2 ckin3 rstb d0 d1 d2 d3 d4 d5 d6 d7 clk1 clk2
+ padp padn
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8
+ pcodeb0 pcodeb1 pcodeb2 pcodeb3 pcodeb4 pcodeb5 pcodeb6
+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6
+ g0rel0 g0rel1 g1rel0 g1rel1 g2rel0 g2rel1 g3rel0 g3rel1
+ c00_0 c00_1 c00_2 c01_0 c01_1 c01_2 c10_0 c10_1 c10_2 c11_0 c11_1 c11_2
+ active0 active1 active2 active3
+ vdd vddd vss

* ---- clocks -----------------------------------------------------
* clk2 is ck2, ser84's clock, and leaves as the logic's clk2 port. clkrx
* trims every phase to ph3's load (tools/gateload.py).
Xclkrx  ckin0 ckin1 ckin2 ckin3 ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 vdd vss clkrx
Xdiv4   ph0 phb0 rstb clk2 ck2b vdd vss div2
Xdiv2   clk2 ck2b rstb clk1 clk1b vdd vss div2

* ---- serialiser -------------------------------------------------
Xser84  d0 d1 d2 d3 d4 d5 d6 d7 clk2 ck2b q0 q1 q2 q3 vdd vss ser84
Xmux41  q0 q1 q2 q3 ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 dm dmb dp dpb dn2 dn2b vdd vss mux41

* ---- driver ----------------------------------------------------
Xdrv    dm dmb dp dpb
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8
+ pcodeb0 pcodeb1 pcodeb2 pcodeb3 pcodeb4 pcodeb5 pcodeb6
+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6
+ g0rel0 g0rel1 g1rel0 g1rel1 g2rel0 g2rel1 g3rel0 g3rel1
+ active0 active1 active2 active3
+ padp padn vddd vss driver

* ---- current balancer, timed like a leg -------------------------
* Copies of the tapsel and of a pre-driver at release code 1 line the
* balancer's current up with the legs' own. The copies' last stages are
* sized for ibal's decode inputs (100 fins on dm and dn2, 200 on dp).
Xbsel0  dm  dm  vss vddd bm  vddd vss tapsel
Xbsel1  dp  dp  vss vddd bp  vddd vss tapsel
Xbsel2  dn2 dn2 vss vddd bn2 vddd vss tapsel
Xbdrv0  bm  vddd vss gm  vddd vddd vddd vss predrv nmid=2 pmid=4 nout=6  pout=10
Xbdrv1  bp  vddd vss gp  vddd vddd vddd vss predrv nmid=3 pmid=6 nout=12 pout=19
Xbdrv2  bn2 vddd vss gn2 vddd vddd vddd vss predrv nmid=2 pmid=4 nout=6  pout=10
* Dummy copies give dmb and dpb the load of dm and dp, to avoid a skew
* between the mux's true and complement outputs.
Xbsel3  dmb dmb vss vddd bmb vddd vss tapsel
Xbsel4  dpb dpb vss vddd bpb vddd vss tapsel
Xbdrv3  bmb vddd vss gmb vddd vddd vddd vss predrv nmid=1 pmid=1 nout=1 pout=1
Xbdrv4  bpb vddd vss gpb vddd vddd vddd vss predrv nmid=1 pmid=1 nout=1 pout=1
Xibal   gm gp gn2 c00_0 c00_1 c00_2 c01_0 c01_1 c01_2 c10_0 c10_1 c10_2
+ c11_0 c11_1 c11_2
+ pcodeb0 pcodeb1 pcodeb2 pcodeb3 pcodeb4 pcodeb5 pcodeb6
+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6
+ vddd vss ibal

* ---- pads and decoupling ----------------------------------------
Xpadp   padp vss pad
Xpadn   padn vss pad
Xdecap  vddd vss decap

.ends gert_tx
