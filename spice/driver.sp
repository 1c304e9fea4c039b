* ---------------------------------------------------------------
* driver.sp : both driver sides with their tap wiring
* ---------------------------------------------------------------
* Above the leaves. Pad p follows d[n], so its post legs take dpb and
* pad n takes the complement of both. Decks include drv_side.sp first.

.subckt driver dm dmb dp dpb
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8
+ pcodeb0 pcodeb1 pcodeb2 pcodeb3 pcodeb4 pcodeb5 pcodeb6
+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6
+ g0rel0 g0rel1 g1rel0 g1rel1 g2rel0 g2rel1 g3rel0 g3rel1
+ active0 active1 active2 active3
+ padp padn vddd vss

XsideP  dm dm dm dm dpb dpb dpb dpb
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8
+ pcodeb0 pcodeb1 pcodeb2 pcodeb3 pcodeb4 pcodeb5 pcodeb6
+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6
+ g0rel0 g0rel1 g1rel0 g1rel1 g2rel0 g2rel1 g3rel0 g3rel1
+ active0 active1 active2 active3
+ padp vddd vss drv_side
XsideN  dmb dmb dmb dmb dp dp dp dp
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8
+ pcodeb0 pcodeb1 pcodeb2 pcodeb3 pcodeb4 pcodeb5 pcodeb6
+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6
+ g0rel0 g0rel1 g1rel0 g1rel1 g2rel0 g2rel1 g3rel0 g3rel1
+ active0 active1 active2 active3
+ padn vddd vss drv_side

.ends driver
