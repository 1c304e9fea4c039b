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

* ---- current balancer -------------------------------------------
* ibal takes the mux outputs directly, every one of them but dn2b
* through a 12-fin input, so dm and dmb (and dp and dpb) carry equal loads.
Xibal   dm dmb dp dpb dn2 c00_0 c00_1 c00_2 c01_0 c01_1 c01_2 c10_0 c10_1 c10_2
+ c11_0 c11_1 c11_2
+ pcodeb0 pcodeb1 pcodeb2 pcodeb3 pcodeb4 pcodeb5 pcodeb6
+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6
+ vddd vss ibal

* ---- pads and decoupling ----------------------------------------
Xpadp   padp vss pad
Xpadn   padn vss pad
Xdecap  vddd vss decap

.ends gert_tx
