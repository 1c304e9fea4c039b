* ---------------------------------------------------------------
* ibal.sp : pattern-keyed vddd balance sink of trimmed leg units
* ---------------------------------------------------------------

.subckt ibal dm dmb dp dpb dn2 c00_0 c00_1 c00_2 c01_0 c01_1 c01_2 c10_0 c10_1 c10_2
+ c11_0 c11_1 c11_2
+ pcodeb0 pcodeb1 pcodeb2 pcodeb3 pcodeb4 pcodeb5 pcodeb6 ncode0 ncode1 ncode2 ncode3 ncode4
+ ncode5 ncode6 vddd vss

* Patterns (tn, tp) with tn = dm xor dp and tp = dp xor dn2. Code bit
* _k of a pattern switches 2^k units. pcodeb0..2 and ncode0..2 are not
* used: see the unit below.
*
* The decode takes the mux outputs directly and stands in for a leg's
* pre-driver: four stages from dm to the unit gates, against a tapsel
* and three stages to a leg gate. dmb and dpb give the complements, so
* only dn2 needs an inverter of its own, and the true and complement
* outputs of the mux see the same load.

* ---- inputs -------------------------------------------------------
* 12 fins an input: 0.47 fC an edge on the mux output at tt, against
* 0.49 fC of the tapsel and pre-driver copies that stood here before.
Nimn  mb  dm  vss  vss  nmos_rvt l=21n nfin=5
Nimp  mb  dm  vddd vddd pmos_rvt l=21n nfin=7
Nibn  m   dmb vss  vss  nmos_rvt l=21n nfin=5
Nibp  m   dmb vddd vddd pmos_rvt l=21n nfin=7
Nipn  pb  dp  vss  vss  nmos_rvt l=21n nfin=5
Nipp  pb  dp  vddd vddd pmos_rvt l=21n nfin=7
Niqn  p   dpb vss  vss  nmos_rvt l=21n nfin=5
Niqp  p   dpb vddd vddd pmos_rvt l=21n nfin=7
Ninn  nb  dn2 vss  vss  nmos_rvt l=21n nfin=5
Ninp  nb  dn2 vddd vddd pmos_rvt l=21n nfin=7
Nicn  n   nb  vss  vss  nmos_rvt l=21n nfin=3    $ two XOR inputs, about the fanout of mb
Nicp  n   nb  vddd vddd pmos_rvt l=21n nfin=5

* ---- transitions --------------------------------------------------
* tn = dm xor dp, xn = dm xnor dp, tp and xp likewise of dp and dn2,
* each an AOI22 of complementary pairs. A pull-up of complementary
* pairs is always on. 8 and 12 fins a device: two NAND2 inputs (36
* fins) at fanout 3.6 on the stacks, which keeps p and pb, with four
* XOR inputs each, at fanout 6.7 from the 12-fin input stage.
Ntn1  tn  m   tna1 vss  nmos_rvt l=21n nfin=8
Ntn2  tna1 p  vss  vss  nmos_rvt l=21n nfin=8
Ntn3  tn  mb  tna2 vss  nmos_rvt l=21n nfin=8
Ntn4  tna2 pb vss  vss  nmos_rvt l=21n nfin=8
Ntn5  tn  m   tnu  vddd pmos_rvt l=21n nfin=12
Ntn6  tn  p   tnu  vddd pmos_rvt l=21n nfin=12
Ntn7  tnu mb  vddd vddd pmos_rvt l=21n nfin=12
Ntn8  tnu pb  vddd vddd pmos_rvt l=21n nfin=12

Nxn1  xn  m   xna1 vss  nmos_rvt l=21n nfin=8
Nxn2  xna1 pb vss  vss  nmos_rvt l=21n nfin=8
Nxn3  xn  mb  xna2 vss  nmos_rvt l=21n nfin=8
Nxn4  xna2 p  vss  vss  nmos_rvt l=21n nfin=8
Nxn5  xn  m   xnu  vddd pmos_rvt l=21n nfin=12
Nxn6  xn  pb  xnu  vddd pmos_rvt l=21n nfin=12
Nxn7  xnu mb  vddd vddd pmos_rvt l=21n nfin=12
Nxn8  xnu p   vddd vddd pmos_rvt l=21n nfin=12

Ntp1  tp  p   tpa1 vss  nmos_rvt l=21n nfin=8
Ntp2  tpa1 n  vss  vss  nmos_rvt l=21n nfin=8
Ntp3  tp  pb  tpa2 vss  nmos_rvt l=21n nfin=8
Ntp4  tpa2 nb vss  vss  nmos_rvt l=21n nfin=8
Ntp5  tp  p   tpu  vddd pmos_rvt l=21n nfin=12
Ntp6  tp  n   tpu  vddd pmos_rvt l=21n nfin=12
Ntp7  tpu pb  vddd vddd pmos_rvt l=21n nfin=12
Ntp8  tpu nb  vddd vddd pmos_rvt l=21n nfin=12

Nxp1  xp  p   xpa1 vss  nmos_rvt l=21n nfin=8
Nxp2  xpa1 nb vss  vss  nmos_rvt l=21n nfin=8
Nxp3  xp  pb  xpa2 vss  nmos_rvt l=21n nfin=8
Nxp4  xpa2 n  vss  vss  nmos_rvt l=21n nfin=8
Nxp5  xp  p   xpu  vddd pmos_rvt l=21n nfin=12
Nxp6  xp  nb  xpu  vddd pmos_rvt l=21n nfin=12
Nxp7  xpu pb  vddd vddd pmos_rvt l=21n nfin=12
Nxp8  xpu n   vddd vddd pmos_rvt l=21n nfin=12

* ---- pattern enables, active high ---------------------------------
* e00 = xn and xp, e01 = xn and tp, e10 = tn and xp, e11 = tn and tp,
* each a NAND2 and an inverter. A NOR2 here had a stacked pull-up on
* 245 unit gate fins and switched 5 to 10 ps later.
Nf00a f00 xn  s00  vss  nmos_rvt l=21n nfin=10   $ drives the 50-fin inverter at fanout 3.8
Nf00b s00 xp  vss  vss  nmos_rvt l=21n nfin=10
Nf00c f00 xn  vddd vddd pmos_rvt l=21n nfin=8
Nf00d f00 xp  vddd vddd pmos_rvt l=21n nfin=8
Nf01a f01 xn  s01  vss  nmos_rvt l=21n nfin=10
Nf01b s01 tp  vss  vss  nmos_rvt l=21n nfin=10
Nf01c f01 xn  vddd vddd pmos_rvt l=21n nfin=8
Nf01d f01 tp  vddd vddd pmos_rvt l=21n nfin=8
Nf10a f10 tn  s10  vss  nmos_rvt l=21n nfin=10
Nf10b s10 xp  vss  vss  nmos_rvt l=21n nfin=10
Nf10c f10 tn  vddd vddd pmos_rvt l=21n nfin=8
Nf10d f10 xp  vddd vddd pmos_rvt l=21n nfin=8
Nf11a f11 tn  s11  vss  nmos_rvt l=21n nfin=10
Nf11b s11 tp  vss  vss  nmos_rvt l=21n nfin=10
Nf11c f11 tn  vddd vddd pmos_rvt l=21n nfin=8
Nf11d f11 tp  vddd vddd pmos_rvt l=21n nfin=8

Ne00n e00 f00 vss  vss  nmos_rvt l=21n nfin=20   $ 245 unit gate fins at fanout 4.9
Ne00p e00 f00 vddd vddd pmos_rvt l=21n nfin=30
Ne01n e01 f01 vss  vss  nmos_rvt l=21n nfin=20
Ne01p e01 f01 vddd vddd pmos_rvt l=21n nfin=30
Ne10n e10 f10 vss  vss  nmos_rvt l=21n nfin=20
Ne10p e10 f10 vddd vddd pmos_rvt l=21n nfin=30
Ne11n e11 f11 vss  vss  nmos_rvt l=21n nfin=20
Ne11p e11 f11 vddd vddd pmos_rvt l=21n nfin=30

* ---- static code complements --------------------------------------
Nk000n k00_0 c00_0 vss  vss  nmos_rvt l=21n nfin=1
Nk000p k00_0 c00_0 vddd vddd pmos_rvt l=21n nfin=1
Nk001n k00_1 c00_1 vss  vss  nmos_rvt l=21n nfin=1
Nk001p k00_1 c00_1 vddd vddd pmos_rvt l=21n nfin=1
Nk002n k00_2 c00_2 vss  vss  nmos_rvt l=21n nfin=1
Nk002p k00_2 c00_2 vddd vddd pmos_rvt l=21n nfin=1
Nk010n k01_0 c01_0 vss  vss  nmos_rvt l=21n nfin=1
Nk010p k01_0 c01_0 vddd vddd pmos_rvt l=21n nfin=1
Nk011n k01_1 c01_1 vss  vss  nmos_rvt l=21n nfin=1
Nk011p k01_1 c01_1 vddd vddd pmos_rvt l=21n nfin=1
Nk012n k01_2 c01_2 vss  vss  nmos_rvt l=21n nfin=1
Nk012p k01_2 c01_2 vddd vddd pmos_rvt l=21n nfin=1
Nk100n k10_0 c10_0 vss  vss  nmos_rvt l=21n nfin=1
Nk100p k10_0 c10_0 vddd vddd pmos_rvt l=21n nfin=1
Nk101n k10_1 c10_1 vss  vss  nmos_rvt l=21n nfin=1
Nk101p k10_1 c10_1 vddd vddd pmos_rvt l=21n nfin=1
Nk102n k10_2 c10_2 vss  vss  nmos_rvt l=21n nfin=1
Nk102p k10_2 c10_2 vddd vddd pmos_rvt l=21n nfin=1
Nk110n k11_0 c11_0 vss  vss  nmos_rvt l=21n nfin=1
Nk110p k11_0 c11_0 vddd vddd pmos_rvt l=21n nfin=1
Nk111n k11_1 c11_1 vss  vss  nmos_rvt l=21n nfin=1
Nk111p k11_1 c11_1 vddd vddd pmos_rvt l=21n nfin=1
Nk112n k11_2 c11_2 vss  vss  nmos_rvt l=21n nfin=1
Nk112p k11_2 c11_2 vddd vddd pmos_rvt l=21n nfin=1

* ---- leg units ----------------------------------------------------
Xu00_0 e00 k00_0 pcodeb3 pcodeb4 pcodeb5 pcodeb6 ncode3 ncode4 ncode5 ncode6 vddd vss ibal_unit scale=1
Xu00_1 e00 k00_1 pcodeb3 pcodeb4 pcodeb5 pcodeb6 ncode3 ncode4 ncode5 ncode6 vddd vss ibal_unit scale=2
Xu00_2 e00 k00_2 pcodeb3 pcodeb4 pcodeb5 pcodeb6 ncode3 ncode4 ncode5 ncode6 vddd vss ibal_unit scale=4
Xu01_0 e01 k01_0 pcodeb3 pcodeb4 pcodeb5 pcodeb6 ncode3 ncode4 ncode5 ncode6 vddd vss ibal_unit scale=1
Xu01_1 e01 k01_1 pcodeb3 pcodeb4 pcodeb5 pcodeb6 ncode3 ncode4 ncode5 ncode6 vddd vss ibal_unit scale=2
Xu01_2 e01 k01_2 pcodeb3 pcodeb4 pcodeb5 pcodeb6 ncode3 ncode4 ncode5 ncode6 vddd vss ibal_unit scale=4
Xu10_0 e10 k10_0 pcodeb3 pcodeb4 pcodeb5 pcodeb6 ncode3 ncode4 ncode5 ncode6 vddd vss ibal_unit scale=1
Xu10_1 e10 k10_1 pcodeb3 pcodeb4 pcodeb5 pcodeb6 ncode3 ncode4 ncode5 ncode6 vddd vss ibal_unit scale=2
Xu10_2 e10 k10_2 pcodeb3 pcodeb4 pcodeb5 pcodeb6 ncode3 ncode4 ncode5 ncode6 vddd vss ibal_unit scale=4
Xu11_0 e11 k11_0 pcodeb3 pcodeb4 pcodeb5 pcodeb6 ncode3 ncode4 ncode5 ncode6 vddd vss ibal_unit scale=1
Xu11_1 e11 k11_1 pcodeb3 pcodeb4 pcodeb5 pcodeb6 ncode3 ncode4 ncode5 ncode6 vddd vss ibal_unit scale=2
Xu11_2 e11 k11_2 pcodeb3 pcodeb4 pcodeb5 pcodeb6 ncode3 ncode4 ncode5 ncode6 vddd vss ibal_unit scale=4

* ---- wire load ----------------------------------------------------
Cw1   mb   vss {0.15f*wire_scale}
Cw2   m    vss {0.15f*wire_scale}
Cw3   pb   vss {0.15f*wire_scale}
Cw4   p    vss {0.15f*wire_scale}
Cw5   nb   vss {0.15f*wire_scale}
Cw6   n    vss {0.15f*wire_scale}
Cw7   tn   vss {0.15f*wire_scale}
Cw8   xn   vss {0.15f*wire_scale}
Cw9   tp   vss {0.15f*wire_scale}
Cw10  xp   vss {0.15f*wire_scale}
Cw11  tna1 vss {0.15f*wire_scale}
Cw12  tna2 vss {0.15f*wire_scale}
Cw13  tnu  vss {0.15f*wire_scale}
Cw14  xna1 vss {0.15f*wire_scale}
Cw15  xna2 vss {0.15f*wire_scale}
Cw16  xnu  vss {0.15f*wire_scale}
Cw17  tpa1 vss {0.15f*wire_scale}
Cw18  tpa2 vss {0.15f*wire_scale}
Cw19  tpu  vss {0.15f*wire_scale}
Cw20  xpa1 vss {0.15f*wire_scale}
Cw21  xpa2 vss {0.15f*wire_scale}
Cw22  xpu  vss {0.15f*wire_scale}
Cw23  f00  vss {0.15f*wire_scale}
Cw24  f01  vss {0.15f*wire_scale}
Cw25  f10  vss {0.15f*wire_scale}
Cw26  f11  vss {0.15f*wire_scale}
Cw27  s00  vss {0.15f*wire_scale}
Cw28  s01  vss {0.15f*wire_scale}
Cw29  s10  vss {0.15f*wire_scale}
Cw30  s11  vss {0.15f*wire_scale}
Cw31  e00  vss {0.15f*wire_scale}
Cw32  e01  vss {0.15f*wire_scale}
Cw33  e10  vss {0.15f*wire_scale}
Cw34  e11  vss {0.15f*wire_scale}
.ends ibal

* ---------------------------------------------------------------
* Balance unit: pull-up and pull-down halves of 1.5 driver legs in
* series, built as sst_leg is, each trim slot a whole number of unit
* cells behind its own resistor. A side is 64/3 units. on_b is the
* static code bit (active low) on the pull-up data gates, en the
* pattern enable on the pull-down ones.
*
* Bits 6 to 4 are 12, 6 and 3 cells and bit 3 is 1.5 cells, drawn as
* one slot of 2 data and 2 enable fins (1.0 fin in series, as 1.5 x 2/3)
* behind 1.5 cells' resistor. Bits 2 to 0 are below one cell, so each
* base branch carries their mean share (0.66 cells) at the fin-to-ohm
* ratio of the driver's base branch.
* ---------------------------------------------------------------
.subckt ibal_unit en on_b pt3 pt4 pt5 pt6 nt3 nt4 nt5 nt6 vddd vss scale=1

* ---- pull-up base branch ---------------------------------------------
Npbase  pleg   on_b vddd   vddd pmos_rvt l=21n nfin=16 m={scale}  $ 328 x 3/64 = 15.4, plus bits 2..0
Rpbase  pleg   mid  {922.5*res_scale/scale}                      $ 45 ohm x 64/3 at 15.4 fins, scaled to 16

* ---- pull-up trim slots ----------------------------------------------
Npdat3  ps3    on_b vddd   vddd pmos_rvt l=21n nfin=2  m={scale}
Npen3   ps3    pt3  pslot3 vddd pmos_rvt l=21n nfin=2  m={scale}  $ 1.5 cells
Npdat4  ps4    on_b vddd   vddd pmos_rvt l=21n nfin=3  m={scale}
Npen4   ps4    pt4  pslot4 vddd pmos_rvt l=21n nfin=6  m={scale}  $ 3 cells
Npdat5  ps5    on_b vddd   vddd pmos_rvt l=21n nfin=6  m={scale}
Npen5   ps5    pt5  pslot5 vddd pmos_rvt l=21n nfin=12 m={scale}  $ 6 cells
Npdat6  ps6    on_b vddd   vddd pmos_rvt l=21n nfin=12 m={scale}
Npen6   ps6    pt6  pslot6 vddd pmos_rvt l=21n nfin=24 m={scale}  $ 12 cells, side 256 x 3/64
Rpslot3 pslot3 mid  {14766.7*res_scale/scale}                    $ 22150 ohm over the cell count
Rpslot4 pslot4 mid  {7383.3*res_scale/scale}
Rpslot5 pslot5 mid  {3691.7*res_scale/scale}
Rpslot6 pslot6 mid  {1845.8*res_scale/scale}

* ---- pull-down base branch -------------------------------------------
Rnbase  mid    nleg {900*res_scale/scale}                        $ 45 ohm x 64/3 at 11.25 fins, scaled to 12
Nnbase  nleg   en   vss    vss  nmos_rvt l=21n nfin=12 m={scale}  $ 240 x 3/64 = 11.25, plus bits 2..0

* ---- pull-down trim slots --------------------------------------------
Nndat3  ns3    en   vss    vss  nmos_rvt l=21n nfin=2  m={scale}
Nnen3   ns3    nt3  nslot3 vss  nmos_rvt l=21n nfin=2  m={scale}  $ 1.5 cells
Nndat4  ns4    en   vss    vss  nmos_rvt l=21n nfin=3  m={scale}
Nnen4   ns4    nt4  nslot4 vss  nmos_rvt l=21n nfin=6  m={scale}
Nndat5  ns5    en   vss    vss  nmos_rvt l=21n nfin=6  m={scale}
Nnen5   ns5    nt5  nslot5 vss  nmos_rvt l=21n nfin=12 m={scale}
Nndat6  ns6    en   vss    vss  nmos_rvt l=21n nfin=12 m={scale}
Nnen6   ns6    nt6  nslot6 vss  nmos_rvt l=21n nfin=24 m={scale}
Rnslot3 nslot3 mid  {14766.7*res_scale/scale}
Rnslot4 nslot4 mid  {7383.3*res_scale/scale}
Rnslot5 nslot5 mid  {3691.7*res_scale/scale}
Rnslot6 nslot6 mid  {1845.8*res_scale/scale}

* ---- wire load -------------------------------------------------------
Cw1     mid    vss {0.15f*wire_scale}
Cw2     pleg   vss {0.15f*wire_scale}
Cw3     nleg   vss {0.15f*wire_scale}
Cw4     ps3    vss {0.15f*wire_scale}
Cw5     ps4    vss {0.15f*wire_scale}
Cw6     ps5    vss {0.15f*wire_scale}
Cw7     ps6    vss {0.15f*wire_scale}
Cw8     ns3    vss {0.15f*wire_scale}
Cw9     ns4    vss {0.15f*wire_scale}
Cw10    ns5    vss {0.15f*wire_scale}
Cw11    ns6    vss {0.15f*wire_scale}
Cw12    pslot3 vss {0.15f*wire_scale}
Cw13    pslot4 vss {0.15f*wire_scale}
Cw14    pslot5 vss {0.15f*wire_scale}
Cw15    pslot6 vss {0.15f*wire_scale}
Cw16    nslot3 vss {0.15f*wire_scale}
Cw17    nslot4 vss {0.15f*wire_scale}
Cw18    nslot5 vss {0.15f*wire_scale}
Cw19    nslot6 vss {0.15f*wire_scale}
.ends ibal_unit
