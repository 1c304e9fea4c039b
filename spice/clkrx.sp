* ---------------------------------------------------------------
* clkrx.sp : restores the four 4 GHz bench phases
* ---------------------------------------------------------------
.subckt clkrx ckin0 ckin1 ckin2 ckin3 ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 vdd vss

* The complement of phase k is rebuilt from input k+2, which is the same
* clock shifted by half a period. Every output then sees two equal
* inverters, so ph and phb cross together without a cross-coupled pair.
* The input p/n ratio was set against the 20 ps bench edges. One fin
* either way moves the ph to phb skew by 1 to 2 ps at ss_hot. On the
* lane's 15 ps edges (clocks_lane_tb.sp) the same sizes hold ph to phb
* within 0.35 ps and quadrature within 0.25 ps at every corner.

* input inverters
Nip0  x0   ckin0 vdd vdd pmos_rvt l=21n nfin=5   $ 5 fins: with 4 nmos fins sets the ph to phb skew within 1 ps
Nin0  x0   ckin0 vss vss nmos_rvt l=21n nfin=4   $ 4 fins: drives two 13 fin output gates
Nip1  x1   ckin1 vdd vdd pmos_rvt l=21n nfin=5   $ 5 fins: as phase 0
Nin1  x1   ckin1 vss vss nmos_rvt l=21n nfin=4   $ 4 fins: as phase 0
Nip2  x2   ckin2 vdd vdd pmos_rvt l=21n nfin=5   $ 5 fins: as phase 0
Nin2  x2   ckin2 vss vss nmos_rvt l=21n nfin=4   $ 4 fins: as phase 0
Nip3  x3   ckin3 vdd vdd pmos_rvt l=21n nfin=5   $ 5 fins: as phase 0
Nin3  x3   ckin3 vss vss nmos_rvt l=21n nfin=4   $ 4 fins: as phase 0

* true outputs
Nop0  ph0  x0    vdd vdd pmos_rvt l=21n nfin=7   $ 7 fins: 58 gate fins after the trim, 8.4 ps 20-80 % at tt
Non0  ph0  x0    vss vss nmos_rvt l=21n nfin=6   $ 6 fins: falls as fast as the pmos rises
Nop1  ph1  x1    vdd vdd pmos_rvt l=21n nfin=7   $ 7 fins: same as ph0 to hold quadrature
Non1  ph1  x1    vss vss nmos_rvt l=21n nfin=6   $ 6 fins: as ph0
Nop2  ph2  x2    vdd vdd pmos_rvt l=21n nfin=7   $ 7 fins: as ph0
Non2  ph2  x2    vss vss nmos_rvt l=21n nfin=6   $ 6 fins: as ph0
Nop3  ph3  x3    vdd vdd pmos_rvt l=21n nfin=7   $ 7 fins: as ph0
Non3  ph3  x3    vss vss nmos_rvt l=21n nfin=6   $ 6 fins: as ph0

* complements
Nbp0  phb0 x2    vdd vdd pmos_rvt l=21n nfin=7   $ 7 fins: matches ph0
Nbn0  phb0 x2    vss vss nmos_rvt l=21n nfin=6   $ 6 fins: matches ph0
Nbp1  phb1 x3    vdd vdd pmos_rvt l=21n nfin=7   $ 7 fins: matches ph1
Nbn1  phb1 x3    vss vss nmos_rvt l=21n nfin=6   $ 6 fins: matches ph1
Nbp2  phb2 x0    vdd vdd pmos_rvt l=21n nfin=7   $ 7 fins: matches ph2
Nbn2  phb2 x0    vss vss nmos_rvt l=21n nfin=6   $ 6 fins: matches ph2
Nbp3  phb3 x1    vdd vdd pmos_rvt l=21n nfin=7   $ 7 fins: matches ph3
Nbn3  phb3 x1    vss vss nmos_rvt l=21n nfin=6   $ 6 fins: matches ph3

* ---------------------------------------------------------------
* load trim
* ---------------------------------------------------------------
* In gert_tx ph3 carries four dff_ret clock pins (rank 1 and s3) and
* the other outputs one or none, with div2 on ph0 and phb0 (gate fins
* before trim: ph0..3 44, 34, 34, 58; phb0..3 38, 26, 26, 26). Each
* lighter output gets the difference to ph3's 28 nmos and 30 pmos fins.
* A flop's clock pin is an inverter, whose output swings against the
* gate, and two stacked clock devices that see no such swing, so the
* trim is a dummy inverter for the missing inverters and gate capacitors
* for the rest. Each dummy inverter drives the gates that a flop's local
* ckb would. tools/gateload.py counts the fins on gert_tx's phases.
*
* The capacitors sit on a node per phase and polarity that an always-on
* fin holds at the rail. With drain and source on the rail itself the
* operating point is singular, and with a floating drain it fails at
* ss_hot.

* ph0, three flop inverters and 2 pmos fins short
Nt0ip dt0  ph0  vdd  vdd pmos_rvt l=21n nfin=6  $ 6 fins: three ckb inverters
Nt0in dt0  ph0  vss  vss nmos_rvt l=21n nfin=6  $ 6 fins: as above
Nt0lp pt0  dt0  pt0  vdd pmos_rvt l=21n nfin=6  $ 6 fins: three ckb loads
Nt0ln nt0  dt0  nt0  vss nmos_rvt l=21n nfin=6  $ 6 fins: as above
Nt0cp pt0  ph0  pt0  vdd pmos_rvt l=21n nfin=2  $ 2 fins: div2's ck has 2 pmos fins fewer than three stacked pairs
Nt0hp pt0  vss  vdd  vdd pmos_rvt l=21n nfin=2  $ 2 fins: holds the pmos capacitors at vdd
Nt0hn nt0  vdd  vss  vss nmos_rvt l=21n nfin=2  $ 2 fins: holds the nmos capacitors at vss

* ph1 and ph2, three flop clock pins short
Nt1ip dt1  ph1  vdd  vdd pmos_rvt l=21n nfin=6  $ 6 fins: three ckb inverters
Nt1in dt1  ph1  vss  vss nmos_rvt l=21n nfin=6  $ 6 fins: as above
Nt1lp pt1  dt1  pt1  vdd pmos_rvt l=21n nfin=6  $ 6 fins: three ckb loads
Nt1ln nt1  dt1  nt1  vss nmos_rvt l=21n nfin=6  $ 6 fins: as above
Nt1cp pt1  ph1  pt1  vdd pmos_rvt l=21n nfin=6  $ 6 fins: three stacked master pmos
Nt1cn nt1  ph1  nt1  vss nmos_rvt l=21n nfin=6  $ 6 fins: three stacked slave nmos
Nt1hp pt1  vss  vdd  vdd pmos_rvt l=21n nfin=2  $ 2 fins: holds the pmos capacitors at vdd
Nt1hn nt1  vdd  vss  vss nmos_rvt l=21n nfin=2  $ 2 fins: holds the nmos capacitors at vss
Nt2ip dt2  ph2  vdd  vdd pmos_rvt l=21n nfin=6  $ as ph1
Nt2in dt2  ph2  vss  vss nmos_rvt l=21n nfin=6  $ as ph1
Nt2lp pt2  dt2  pt2  vdd pmos_rvt l=21n nfin=6  $ as ph1
Nt2ln nt2  dt2  nt2  vss nmos_rvt l=21n nfin=6  $ as ph1
Nt2cp pt2  ph2  pt2  vdd pmos_rvt l=21n nfin=6  $ as ph1
Nt2cn nt2  ph2  nt2  vss nmos_rvt l=21n nfin=6  $ as ph1
Nt2hp pt2  vss  vdd  vdd pmos_rvt l=21n nfin=2  $ as ph1
Nt2hn nt2  vdd  vss  vss nmos_rvt l=21n nfin=2  $ as ph1

* phb0, four flop inverters and 4 nmos fins short
Nu0ip du0  phb0 vdd  vdd pmos_rvt l=21n nfin=8  $ 8 fins: four ckb inverters
Nu0in du0  phb0 vss  vss nmos_rvt l=21n nfin=8  $ 8 fins: as above
Nu0lp pu0  du0  pu0  vdd pmos_rvt l=21n nfin=8  $ 8 fins: four ckb loads
Nu0ln nu0  du0  nu0  vss nmos_rvt l=21n nfin=8  $ 8 fins: as above
Nu0cn nu0  phb0 nu0  vss nmos_rvt l=21n nfin=4  $ 4 fins: div2's ckb has 4 nmos fins fewer than four stacked pairs
Nu0hp pu0  vss  vdd  vdd pmos_rvt l=21n nfin=2  $ 2 fins: holds the pmos capacitors at vdd
Nu0hn nu0  vdd  vss  vss nmos_rvt l=21n nfin=2  $ 2 fins: holds the nmos capacitors at vss

* phb1 to phb3, four flop clock pins short
Nu1ip du1  phb1 vdd  vdd pmos_rvt l=21n nfin=8  $ 8 fins: four ckb inverters
Nu1in du1  phb1 vss  vss nmos_rvt l=21n nfin=8  $ 8 fins: as above
Nu1lp pu1  du1  pu1  vdd pmos_rvt l=21n nfin=8  $ 8 fins: four ckb loads
Nu1ln nu1  du1  nu1  vss nmos_rvt l=21n nfin=8  $ 8 fins: as above
Nu1cp pu1  phb1 pu1  vdd pmos_rvt l=21n nfin=8  $ 8 fins: four stacked master pmos
Nu1cn nu1  phb1 nu1  vss nmos_rvt l=21n nfin=8  $ 8 fins: four stacked slave nmos
Nu1hp pu1  vss  vdd  vdd pmos_rvt l=21n nfin=2  $ 2 fins: holds the pmos capacitors at vdd
Nu1hn nu1  vdd  vss  vss nmos_rvt l=21n nfin=2  $ 2 fins: holds the nmos capacitors at vss
Nu2ip du2  phb2 vdd  vdd pmos_rvt l=21n nfin=8  $ as phb1
Nu2in du2  phb2 vss  vss nmos_rvt l=21n nfin=8  $ as phb1
Nu2lp pu2  du2  pu2  vdd pmos_rvt l=21n nfin=8  $ as phb1
Nu2ln nu2  du2  nu2  vss nmos_rvt l=21n nfin=8  $ as phb1
Nu2cp pu2  phb2 pu2  vdd pmos_rvt l=21n nfin=8  $ as phb1
Nu2cn nu2  phb2 nu2  vss nmos_rvt l=21n nfin=8  $ as phb1
Nu2hp pu2  vss  vdd  vdd pmos_rvt l=21n nfin=2  $ as phb1
Nu2hn nu2  vdd  vss  vss nmos_rvt l=21n nfin=2  $ as phb1
Nu3ip du3  phb3 vdd  vdd pmos_rvt l=21n nfin=8  $ as phb1
Nu3in du3  phb3 vss  vss nmos_rvt l=21n nfin=8  $ as phb1
Nu3lp pu3  du3  pu3  vdd pmos_rvt l=21n nfin=8  $ as phb1
Nu3ln nu3  du3  nu3  vss nmos_rvt l=21n nfin=8  $ as phb1
Nu3cp pu3  phb3 pu3  vdd pmos_rvt l=21n nfin=8  $ as phb1
Nu3cn nu3  phb3 nu3  vss nmos_rvt l=21n nfin=8  $ as phb1
Nu3hp pu3  vss  vdd  vdd pmos_rvt l=21n nfin=2  $ as phb1
Nu3hn nu3  vdd  vss  vss nmos_rvt l=21n nfin=2  $ as phb1

* wire load
Cw1  x0   vss {0.15f*wire_scale}
Cw2  x1   vss {0.15f*wire_scale}
Cw3  x2   vss {0.15f*wire_scale}
Cw4  x3   vss {0.15f*wire_scale}
Cw5  ph0  vss {0.15f*wire_scale}
Cw6  ph1  vss {0.15f*wire_scale}
Cw7  ph2  vss {0.15f*wire_scale}
Cw8  ph3  vss {0.15f*wire_scale}
Cw9  phb0 vss {0.15f*wire_scale}
Cw10 phb1 vss {0.15f*wire_scale}
Cw11 phb2 vss {0.15f*wire_scale}
Cw12 phb3 vss {0.15f*wire_scale}
Cw13 dt0  vss {0.15f*wire_scale}
Cw14 pt0  vss {0.15f*wire_scale}
Cw15 nt0  vss {0.15f*wire_scale}
Cw16 dt1  vss {0.15f*wire_scale}
Cw17 pt1  vss {0.15f*wire_scale}
Cw18 nt1  vss {0.15f*wire_scale}
Cw19 dt2  vss {0.15f*wire_scale}
Cw20 pt2  vss {0.15f*wire_scale}
Cw21 nt2  vss {0.15f*wire_scale}
Cw22 du0  vss {0.15f*wire_scale}
Cw23 pu0  vss {0.15f*wire_scale}
Cw24 nu0  vss {0.15f*wire_scale}
Cw25 du1  vss {0.15f*wire_scale}
Cw26 pu1  vss {0.15f*wire_scale}
Cw27 nu1  vss {0.15f*wire_scale}
Cw28 du2  vss {0.15f*wire_scale}
Cw29 pu2  vss {0.15f*wire_scale}
Cw30 nu2  vss {0.15f*wire_scale}
Cw31 du3  vss {0.15f*wire_scale}
Cw32 pu3  vss {0.15f*wire_scale}
Cw33 nu3  vss {0.15f*wire_scale}

.ends clkrx
