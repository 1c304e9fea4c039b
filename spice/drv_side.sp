* ---------------------------------------------------------------
* drv_side.sp : one side of the SST driver, four release groups
* ---------------------------------------------------------------
* Trim bits 6 to 4 sit on every leg in proportion to its weight, and
* bit 3 on every FFE leg. The main legs' share of bit 3 and bits 2 to 0
* go to the main legs of groups 0 to 3 in turn, one bit each. A side
* has four unit cells a code (bit 6 is 256 cells, bit 0 is 4), each
* slot a whole number of them with rslot at 22150 ohm over its cells.
* The base branches hold 328 PMOS and 240 NMOS fins behind 45 ohm a side.
*
* Pre-driver sizes are nmid/pmid/nout/pout and balance nbalance/pbalance.
* The main chains run stage 3 at P 1.5x N for equal gate edges, and a
* P-heavy stage 2, because x1 falls slower than it rises. An FFE chain
* takes the nearest whole-fin stage 2 to that ratio and a stage 3 sized
* for the x2 edge it gives. Its balance fins then set its x1 load, which
* moves its gate about 0.5 ps a fin, to meet the main gate within 1.0 ps
* at tt and 1.3 ps at ss_hot with the paired release loads. Fanout below is leg fins a stage-3 fin. The chains
* keep the sizes chosen for the leg with one shared resistor, whose
* gates held 5 to 11 % more fins.
*
* A group whose active line is low parks every leg on: groups 0 and 2
* pull up and groups 1 and 3 pull down, so the pad sits at the common
* mode. A pre-driver's upb pin sets the park direction.

.subckt drv_side main0 main1 main2 main3 post0 post1 post2 post3
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8
+ pcodeb0 pcodeb1 pcodeb2 pcodeb3 pcodeb4 pcodeb5 pcodeb6
+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6
+ g0rel0 g0rel1 g1rel0 g1rel1 g2rel0 g2rel1 g3rel0 g3rel1
+ active0 active1 active2 active3
+ pad vddd vss

* ---- group 0 --------------------------------------------------
* main 295 leg fins, fanout 4.2, x1 20 fins. ffe1 85 leg fins, fanout 3.4,
* x1 22 fins. ffe8 38 leg fins, fanout 3.5 on a 1/3 stage 2, x1 20 fins.
Xg0main_sel  main0 post0 vss vddd g0main_in vddd vss tapsel
Xg0main_drv  g0main_in g0rel0 g0rel1 g0main_gate active0 active0 vddd vss predrv nmid=5 pmid=13 nout=28 pout=42 nbalance=1 pbalance=1
Xg0main_leg  g0main_gate pcodeb6 pcodeb5 pcodeb4 pcodeb3 ncode6 ncode5 ncode4 ncode3 pad vddd vss sst_leg
+ rleg=262.6 pbase=56 nbase=41
+ pdata0=44 pdata1=22 pdata2=11 pdata3=22 penable0=88 penable1=44 penable2=22 penable3=44
+ ndata0=44 ndata1=22 ndata2=11 ndata3=22 nenable0=88 nenable1=44 nenable2=22 nenable3=44
+ rslot0=503.4 rslot1=1006.8 rslot2=2013.6 rslot3=1006.8
Xg0ffe1_sel  main0 post0 sel1 selb1 g0ffe1_in vddd vss tapsel
Xg0ffe1_drv  g0ffe1_in g0rel0 g0rel1 g0ffe1_gate active0 active0 vddd vss predrv nmid=2 pmid=6 nout=9 pout=16 nbalance=5 pbalance=9
Xg0ffe1_leg  g0ffe1_gate pcodeb6 pcodeb5 pcodeb4 pcodeb3 ncode6 ncode5 ncode4 ncode3 pad vddd vss sst_leg
+ rleg=827.6 pbase=18 nbase=13
+ pdata0=14 pdata1=7 pdata2=4 pdata3=2 penable0=28 penable1=14 penable2=8 penable3=4
+ ndata0=14 ndata1=7 ndata2=4 ndata3=2 nenable0=28 nenable1=14 nenable2=8 nenable3=4
+ rslot0=1582.1 rslot1=3164.3 rslot2=5537.5 rslot3=11075.0
Xg0ffe8_sel  main0 post0 sel8 selb8 g0ffe8_in vddd vss tapsel
Xg0ffe8_drv  g0ffe8_in g0rel0 g0rel1 g0ffe8_gate active0 active0 vddd vss predrv nmid=1 pmid=3 nout=4 pout=7 nbalance=5 pbalance=11
Xg0ffe8_leg  g0ffe8_gate pcodeb6 pcodeb5 pcodeb4 pcodeb3 ncode6 ncode5 ncode4 ncode3 pad vddd vss sst_leg
+ rleg=1853.3 pbase=8 nbase=6
+ pdata0=6 pdata1=3 pdata2=2 pdata3=1 penable0=12 penable1=6 penable2=4 penable3=2
+ ndata0=6 ndata1=3 ndata2=2 ndata3=1 nenable0=12 nenable1=6 nenable2=4 nenable3=2
+ rslot0=3691.7 rslot1=7383.3 rslot2=11075.0 rslot3=22150.0

* ---- group 1 --------------------------------------------------
* main 287 leg fins, fanout 4.1. ffe2 74 leg fins, fanout 2.7, x1 22 fins.
* ffe7 42 leg fins, fanout 2.5, x1 16 fins.
Xg1main_sel  main1 post1 vss vddd g1main_in vddd vss tapsel
Xg1main_drv  g1main_in g1rel0 g1rel1 g1main_gate active1 vddd vddd vss predrv nmid=5 pmid=13 nout=28 pout=42 nbalance=1 pbalance=1
Xg1main_leg  g1main_gate pcodeb6 pcodeb5 pcodeb4 pcodeb2 ncode6 ncode5 ncode4 ncode2 pad vddd vss sst_leg
+ rleg=258.2 pbase=57 nbase=42
+ pdata0=45 pdata1=22 pdata2=11 pdata3=16 penable0=90 penable1=44 penable2=22 penable3=32
+ ndata0=45 ndata1=22 ndata2=11 ndata3=16 nenable0=90 nenable1=44 nenable2=22 nenable3=32
+ rslot0=492.2 rslot1=1006.8 rslot2=2013.6 rslot3=1384.4
Xg1ffe2_sel  main1 post1 sel2 selb2 g1ffe2_in vddd vss tapsel
Xg1ffe2_drv  g1ffe2_in g1rel0 g1rel1 g1ffe2_gate active1 vddd vddd vss predrv nmid=2 pmid=6 nout=10 pout=17 nbalance=5 pbalance=9
Xg1ffe2_leg  g1ffe2_gate pcodeb6 pcodeb5 pcodeb4 pcodeb3 ncode6 ncode5 ncode4 ncode3 pad vddd vss sst_leg
+ rleg=928.4 pbase=16 nbase=12
+ pdata0=12 pdata1=6 pdata2=3 pdata3=2 penable0=24 penable1=12 penable2=6 penable3=4
+ ndata0=12 ndata1=6 ndata2=3 ndata3=2 nenable0=24 nenable1=12 nenable2=6 nenable3=4
+ rslot0=1845.8 rslot1=3691.7 rslot2=7383.3 rslot3=11075.0
Xg1ffe7_sel  main1 post1 sel7 selb7 g1ffe7_in vddd vss tapsel
Xg1ffe7_drv  g1ffe7_in g1rel0 g1rel1 g1ffe7_gate active1 vddd vddd vss predrv nmid=1 pmid=3 nout=6 pout=11 nbalance=3 pbalance=9
Xg1ffe7_leg  g1ffe7_gate pcodeb6 pcodeb5 pcodeb4 pcodeb3 ncode6 ncode5 ncode4 ncode3 pad vddd vss sst_leg
+ rleg=1651.4 pbase=9 nbase=7
+ pdata0=7 pdata1=3 pdata2=2 pdata3=1 penable0=14 penable1=6 penable2=4 penable3=2
+ ndata0=7 ndata1=3 ndata2=2 ndata3=1 nenable0=14 nenable1=6 nenable2=4 nenable3=2
+ rslot0=3164.3 rslot1=7383.3 rslot2=11075.0 rslot3=22150.0

* ---- group 2 --------------------------------------------------
* main 274 leg fins, fanout 3.9. ffe3 66 leg fins, fanout 2.6, x1 22 fins on
* a 2/5 stage 2. ffe6 47 leg fins, fanout 4.3, x1 16 fins.
Xg2main_sel  main2 post2 vss vddd g2main_in vddd vss tapsel
Xg2main_drv  g2main_in g2rel0 g2rel1 g2main_gate active2 active2 vddd vss predrv nmid=5 pmid=13 nout=28 pout=42 nbalance=1 pbalance=1
Xg2main_leg  g2main_gate pcodeb6 pcodeb5 pcodeb4 pcodeb1 ncode6 ncode5 ncode4 ncode1 pad vddd vss sst_leg
+ rleg=255.3 pbase=58 nbase=42
+ pdata0=45 pdata1=23 pdata2=11 pdata3=8 penable0=90 penable1=46 penable2=22 penable3=16
+ ndata0=45 ndata1=23 ndata2=11 ndata3=8 nenable0=90 nenable1=46 nenable2=22 nenable3=16
+ rslot0=492.2 rslot1=963.0 rslot2=2013.6 rslot3=2768.8
Xg2ffe3_sel  main2 post2 sel3 selb3 g2ffe3_in vddd vss tapsel
Xg2ffe3_drv  g2ffe3_in g2rel0 g2rel1 g2ffe3_gate active2 active2 vddd vss predrv nmid=2 pmid=5 nout=10 pout=15 nbalance=5 pbalance=10
Xg2ffe3_leg  g2ffe3_gate pcodeb6 pcodeb5 pcodeb4 pcodeb3 ncode6 ncode5 ncode4 ncode3 pad vddd vss sst_leg
+ rleg=1042.0 pbase=14 nbase=10
+ pdata0=11 pdata1=6 pdata2=3 pdata3=1 penable0=22 penable1=12 penable2=6 penable3=2
+ ndata0=11 ndata1=6 ndata2=3 ndata3=1 nenable0=22 nenable1=12 nenable2=6 nenable3=2
+ rslot0=2013.6 rslot1=3691.7 rslot2=7383.3 rslot3=22150.0
Xg2ffe6_sel  main2 post2 sel6 selb6 g2ffe6_in vddd vss tapsel
Xg2ffe6_drv  g2ffe6_in g2rel0 g2rel1 g2ffe6_gate active2 active2 vddd vss predrv nmid=1 pmid=3 nout=4 pout=7 nbalance=3 pbalance=9
Xg2ffe6_leg  g2ffe6_gate pcodeb6 pcodeb5 pcodeb4 pcodeb3 ncode6 ncode5 ncode4 ncode3 pad vddd vss sst_leg
+ rleg=1472.4 pbase=10 nbase=7
+ pdata0=8 pdata1=4 pdata2=2 pdata3=1 penable0=16 penable1=8 penable2=4 penable3=2
+ ndata0=8 ndata1=4 ndata2=2 ndata3=1 nenable0=16 nenable1=8 nenable2=4 nenable3=2
+ rslot0=2768.8 rslot1=5537.5 rslot2=11075.0 rslot3=22150.0

* ---- group 3 --------------------------------------------------
* main 267 leg fins, fanout 3.8. ffe4 58 and ffe5 51 leg fins, fanouts 4.1
* and 3.2, x1 12 fins. The P-heavy 5/11 of ffe5 pulls its rise in line.
Xg3main_sel  main3 post3 vss vddd g3main_in vddd vss tapsel
Xg3main_drv  g3main_in g3rel0 g3rel1 g3main_gate active3 vddd vddd vss predrv nmid=5 pmid=13 nout=28 pout=42 nbalance=1 pbalance=1
Xg3main_leg  g3main_gate pcodeb6 pcodeb5 pcodeb4 pcodeb0 ncode6 ncode5 ncode4 ncode0 pad vddd vss sst_leg
+ rleg=253.9 pbase=58 nbase=43
+ pdata0=45 pdata1=23 pdata2=11 pdata3=4 penable0=90 penable1=46 penable2=22 penable3=8
+ ndata0=45 ndata1=23 ndata2=11 ndata3=4 nenable0=90 nenable1=46 nenable2=22 nenable3=8
+ rslot0=492.2 rslot1=963.0 rslot2=2013.6 rslot3=5537.5
Xg3ffe4_sel  main3 post3 sel4 selb4 g3ffe4_in vddd vss tapsel
Xg3ffe4_drv  g3ffe4_in g3rel0 g3rel1 g3ffe4_gate active3 vddd vddd vss predrv nmid=1 pmid=3 nout=5 pout=9 nbalance=1 pbalance=7
Xg3ffe4_leg  g3ffe4_gate pcodeb6 pcodeb5 pcodeb4 pcodeb3 ncode6 ncode5 ncode4 ncode3 pad vddd vss sst_leg
+ rleg=1168.8 pbase=13 nbase=9
+ pdata0=10 pdata1=5 pdata2=2 pdata3=1 penable0=20 penable1=10 penable2=4 penable3=2
+ ndata0=10 ndata1=5 ndata2=2 ndata3=1 nenable0=20 nenable1=10 nenable2=4 nenable3=2
+ rslot0=2215.0 rslot1=4430.0 rslot2=11075.0 rslot3=22150.0
Xg3ffe5_sel  main3 post3 sel5 selb5 g3ffe5_in vddd vss tapsel
Xg3ffe5_drv  g3ffe5_in g3rel0 g3rel1 g3ffe5_gate active3 vddd vddd vss predrv nmid=1 pmid=3 nout=5 pout=11 nbalance=1 pbalance=7
Xg3ffe5_leg  g3ffe5_gate pcodeb6 pcodeb5 pcodeb4 pcodeb3 ncode6 ncode5 ncode4 ncode3 pad vddd vss sst_leg
+ rleg=1311.5 pbase=11 nbase=8
+ pdata0=9 pdata1=4 pdata2=2 pdata3=1 penable0=18 penable1=8 penable2=4 penable3=2
+ ndata0=9 ndata1=4 ndata2=2 ndata3=1 nenable0=18 nenable1=8 nenable2=4 nenable3=2
+ rslot0=2461.1 rslot1=5537.5 rslot2=11075.0 rslot3=22150.0

.ends drv_side
