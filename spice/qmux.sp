* ---------------------------------------------------------------
* qmux.sp : quarter-rate 4:1 selector, true and complement out
* ---------------------------------------------------------------
.subckt qmux i0 i1 i2 i3 ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 y yb vdd vss

* Input k drives x through a clocked inverter that is on only while ph_k and
* phb_k+1 are both high. The four windows tile the 250 ps period, so x is
* always driven and needs no keeper or precharge.

* ===============================================================
* clocked inverters onto x
* ===============================================================

* window 0 (ph0 and phb1)
Np0d  p0a  i0   vdd  vdd pmos_rvt l=21n nfin=4   $ 4 fins: three muxes keep the flop output near 1 fF
Np0c  p0b  phb0 p0a  vdd pmos_rvt l=21n nfin=6   $ 6 fins: at 3 fins x reached only 0.5 V in one UI at ss_hot
Np0o  x    ph1  p0b  vdd pmos_rvt l=21n nfin=6   $ 6 fins: closing device next to x
Nn0o  x    phb1 n0b  vss nmos_rvt l=21n nfin=4   $ 4 fins: closing device next to x
Nn0c  n0b  ph0  n0a  vss nmos_rvt l=21n nfin=4   $ 4 fins: NMOS stack needs less than the PMOS
Nn0d  n0a  i0   vss  vss nmos_rvt l=21n nfin=3   $ 3 fins: kept small for the flop load

* window 1 (ph1 and phb2)
Np1d  p1a  i1   vdd  vdd pmos_rvt l=21n nfin=4   $ 4 fins: as window 0
Np1c  p1b  phb1 p1a  vdd pmos_rvt l=21n nfin=6   $ 6 fins: as window 0
Np1o  x    ph2  p1b  vdd pmos_rvt l=21n nfin=6   $ 6 fins: as window 0
Nn1o  x    phb2 n1b  vss nmos_rvt l=21n nfin=4   $ 4 fins: as window 0
Nn1c  n1b  ph1  n1a  vss nmos_rvt l=21n nfin=4   $ 4 fins: as window 0
Nn1d  n1a  i1   vss  vss nmos_rvt l=21n nfin=3   $ 3 fins: as window 0

* window 2 (ph2 and phb3)
Np2d  p2a  i2   vdd  vdd pmos_rvt l=21n nfin=4   $ 4 fins: as window 0
Np2c  p2b  phb2 p2a  vdd pmos_rvt l=21n nfin=6   $ 6 fins: as window 0
Np2o  x    ph3  p2b  vdd pmos_rvt l=21n nfin=6   $ 6 fins: as window 0
Nn2o  x    phb3 n2b  vss nmos_rvt l=21n nfin=4   $ 4 fins: as window 0
Nn2c  n2b  ph2  n2a  vss nmos_rvt l=21n nfin=4   $ 4 fins: as window 0
Nn2d  n2a  i2   vss  vss nmos_rvt l=21n nfin=3   $ 3 fins: as window 0

* window 3 (ph3 and phb0)
Np3d  p3a  i3   vdd  vdd pmos_rvt l=21n nfin=4   $ 4 fins: as window 0
Np3c  p3b  phb3 p3a  vdd pmos_rvt l=21n nfin=6   $ 6 fins: as window 0
Np3o  x    ph0  p3b  vdd pmos_rvt l=21n nfin=6   $ 6 fins: as window 0
Nn3o  x    phb0 n3b  vss nmos_rvt l=21n nfin=4   $ 4 fins: as window 0
Nn3c  n3b  ph3  n3a  vss nmos_rvt l=21n nfin=4   $ 4 fins: as window 0
Nn3d  n3a  i3   vss  vss nmos_rvt l=21n nfin=3   $ 3 fins: as window 0

* ===============================================================
* output pair
* ===============================================================
* Both outputs pass three stages after x. The pass gate on the complement
* side stands in for the third inverter of the true side, so the edges of
* y and yb line up without loading x.
Nap   xa   x    vdd  vdd pmos_rvt l=21n nfin=5   $ 5 fins: drives the pass gate and inverter c
Nan   xa   x    vss  vss nmos_rvt l=21n nfin=4   $ 4 fins: PMOS is about 1.3 times weaker
Ntgn  xt   vdd  xa   vss nmos_rvt l=21n nfin=3   $ 3 fins: delay near one inverter stage
Ntgp  xt   vss  xa   vdd pmos_rvt l=21n nfin=3   $ 3 fins: as the NMOS half
Ncp   xc   xa   vdd  vdd pmos_rvt l=21n nfin=4   $ 4 fins: fanout 5 into the true output
Ncn   xc   xa   vss  vss nmos_rvt l=21n nfin=3   $ 3 fins: as the PMOS

* output inverters
Nyp   y    xc   vdd  vdd pmos_rvt l=21n nfin=12  $ 12 fins: 8 fF in 14 ps (20-80 %) at tt
Nyn   y    xc   vss  vss nmos_rvt l=21n nfin=9   $ 9 fins: fall matched to the rise
Nybp  yb   xt   vdd  vdd pmos_rvt l=21n nfin=12  $ 12 fins: as the true side
Nybn  yb   xt   vss  vss nmos_rvt l=21n nfin=9   $ 9 fins: as the true side

* ===============================================================
* wire load
* ===============================================================
Cw1  p0a vss {0.15f*wire_scale}
Cw2  p0b vss {0.15f*wire_scale}
Cw3  n0a vss {0.15f*wire_scale}
Cw4  n0b vss {0.15f*wire_scale}
Cw5  p1a vss {0.15f*wire_scale}
Cw6  p1b vss {0.15f*wire_scale}
Cw7  n1a vss {0.15f*wire_scale}
Cw8  n1b vss {0.15f*wire_scale}
Cw9  p2a vss {0.15f*wire_scale}
Cw10 p2b vss {0.15f*wire_scale}
Cw11 n2a vss {0.15f*wire_scale}
Cw12 n2b vss {0.15f*wire_scale}
Cw13 p3a vss {0.15f*wire_scale}
Cw14 p3b vss {0.15f*wire_scale}
Cw15 n3a vss {0.15f*wire_scale}
Cw16 n3b vss {0.15f*wire_scale}
Cw17 x   vss {0.15f*wire_scale}
Cw18 xa  vss {0.15f*wire_scale}
Cw19 xt  vss {0.15f*wire_scale}
Cw20 xc  vss {0.15f*wire_scale}
Cw21 y   vss {0.15f*wire_scale}
Cw22 yb  vss {0.15f*wire_scale}

.ends qmux
