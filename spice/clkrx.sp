* ---------------------------------------------------------------
* clkrx.sp : restores the four 4 GHz bench phases
* ---------------------------------------------------------------
.subckt clkrx ckin0 ckin1 ckin2 ckin3 ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 vdd vss

* The complement of phase k is rebuilt from input k+2, which is the same
* clock shifted by half a period. Every output then sees two equal
* inverters, so ph and phb cross together without a cross-coupled pair.
* The input p/n ratio was set against the 20 ps bench edges. One fin
* either way moves the ph to phb skew by 1 to 2 ps at ss_hot.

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
Nop0  ph0  x0    vdd vdd pmos_rvt l=21n nfin=7   $ 7 fins: 6 fF mux41 load plus div2, 18 ps 20-80 % at tt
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

.ends clkrx
