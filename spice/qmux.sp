* ---------------------------------------------------------------
* qmux.sp : quarter-rate 4:1 selector, matched true and complement
* ---------------------------------------------------------------
.subckt qmux i0 i1 i2 i3 w0 w1 w2 w3 wb0 wb1 wb2 wb3 y yb vdd vss

* Each input drives its selection node through a static inverter and a
* transmission gate that is on for its window (w_k, wb_k from qwin). Each
* edge passes two devices in series, as in a clocked inverter, but the node
* between them is always driven. A clocked inverter's floating stack node
* kept the level of the input's bit four UI earlier and moved the edge by
* about 2 ps either way at ss_hot with wire loads doubled.
*
* y and yb each have their own selection node and buffer chain, identical
* device for device, so they switch together.

* ===============================================================
* stream buffers
* ===============================================================
* The true side's drivers take ib and the complement side's take ir, so
* the flop output sees one small gate per mux.
Nb0p  ib0  i0   vdd  vdd pmos_rvt l=21n nfin=2   $ 2 fins: light load on the flop output
Nb0n  ib0  i0   vss  vss nmos_rvt l=21n nfin=2   $ 2 fins: as above
Nr0p  ir0  ib0  vdd  vdd pmos_rvt l=21n nfin=2   $ 2 fins: drives one driver's gates
Nr0n  ir0  ib0  vss  vss nmos_rvt l=21n nfin=2   $ 2 fins: as above
Nb1p  ib1  i1   vdd  vdd pmos_rvt l=21n nfin=2   $ as stream 0
Nb1n  ib1  i1   vss  vss nmos_rvt l=21n nfin=2   $ as stream 0
Nr1p  ir1  ib1  vdd  vdd pmos_rvt l=21n nfin=2   $ as stream 0
Nr1n  ir1  ib1  vss  vss nmos_rvt l=21n nfin=2   $ as stream 0
Nb2p  ib2  i2   vdd  vdd pmos_rvt l=21n nfin=2   $ as stream 0
Nb2n  ib2  i2   vss  vss nmos_rvt l=21n nfin=2   $ as stream 0
Nr2p  ir2  ib2  vdd  vdd pmos_rvt l=21n nfin=2   $ as stream 0
Nr2n  ir2  ib2  vss  vss nmos_rvt l=21n nfin=2   $ as stream 0
Nb3p  ib3  i3   vdd  vdd pmos_rvt l=21n nfin=2   $ as stream 0
Nb3n  ib3  i3   vss  vss nmos_rvt l=21n nfin=2   $ as stream 0
Nr3p  ir3  ib3  vdd  vdd pmos_rvt l=21n nfin=2   $ as stream 0
Nr3n  ir3  ib3  vss  vss nmos_rvt l=21n nfin=2   $ as stream 0

* ===============================================================
* true selection node xt
* ===============================================================
Nt0dp nt0  ib0  vdd  vdd pmos_rvt l=21n nfin=4   $ 4 fins: xt edge 11 ps (20-80 %) at ss_hot
Nt0dn nt0  ib0  vss  vss nmos_rvt l=21n nfin=3   $ 3 fins: falls with the PMOS rise
Nt0gp xt   wb0  nt0  vdd pmos_rvt l=21n nfin=4   $ 4 fins: four gates' drains on xt set its edge
Nt0gn xt   w0   nt0  vss nmos_rvt l=21n nfin=3   $ 3 fins: as the PMOS, to the driver's ratio
Nt1dp nt1  ib1  vdd  vdd pmos_rvt l=21n nfin=4   $ as window 0
Nt1dn nt1  ib1  vss  vss nmos_rvt l=21n nfin=3   $ as window 0
Nt1gp xt   wb1  nt1  vdd pmos_rvt l=21n nfin=4   $ as window 0
Nt1gn xt   w1   nt1  vss nmos_rvt l=21n nfin=3   $ as window 0
Nt2dp nt2  ib2  vdd  vdd pmos_rvt l=21n nfin=4   $ as window 0
Nt2dn nt2  ib2  vss  vss nmos_rvt l=21n nfin=3   $ as window 0
Nt2gp xt   wb2  nt2  vdd pmos_rvt l=21n nfin=4   $ as window 0
Nt2gn xt   w2   nt2  vss nmos_rvt l=21n nfin=3   $ as window 0
Nt3dp nt3  ib3  vdd  vdd pmos_rvt l=21n nfin=4   $ as window 0
Nt3dn nt3  ib3  vss  vss nmos_rvt l=21n nfin=3   $ as window 0
Nt3gp xt   wb3  nt3  vdd pmos_rvt l=21n nfin=4   $ as window 0
Nt3gn xt   w3   nt3  vss nmos_rvt l=21n nfin=3   $ as window 0

* ===============================================================
* complement selection node xc
* ===============================================================
Nc0dp nc0  ir0  vdd  vdd pmos_rvt l=21n nfin=4   $ matches the true side
Nc0dn nc0  ir0  vss  vss nmos_rvt l=21n nfin=3   $ matches the true side
Nc0gp xc   wb0  nc0  vdd pmos_rvt l=21n nfin=4   $ matches the true side
Nc0gn xc   w0   nc0  vss nmos_rvt l=21n nfin=3   $ matches the true side
Nc1dp nc1  ir1  vdd  vdd pmos_rvt l=21n nfin=4   $ matches the true side
Nc1dn nc1  ir1  vss  vss nmos_rvt l=21n nfin=3   $ matches the true side
Nc1gp xc   wb1  nc1  vdd pmos_rvt l=21n nfin=4   $ matches the true side
Nc1gn xc   w1   nc1  vss nmos_rvt l=21n nfin=3   $ matches the true side
Nc2dp nc2  ir2  vdd  vdd pmos_rvt l=21n nfin=4   $ matches the true side
Nc2dn nc2  ir2  vss  vss nmos_rvt l=21n nfin=3   $ matches the true side
Nc2gp xc   wb2  nc2  vdd pmos_rvt l=21n nfin=4   $ matches the true side
Nc2gn xc   w2   nc2  vss nmos_rvt l=21n nfin=3   $ matches the true side
Nc3dp nc3  ir3  vdd  vdd pmos_rvt l=21n nfin=4   $ matches the true side
Nc3dn nc3  ir3  vss  vss nmos_rvt l=21n nfin=3   $ matches the true side
Nc3gp xc   wb3  nc3  vdd pmos_rvt l=21n nfin=4   $ matches the true side
Nc3gn xc   w3   nc3  vss nmos_rvt l=21n nfin=3   $ matches the true side

* ===============================================================
* output buffers
* ===============================================================
Nta_p ta   xt   vdd  vdd pmos_rvt l=21n nfin=4   $ 4 fins: fanout 3 into the output stage
Nta_n ta   xt   vss  vss nmos_rvt l=21n nfin=3   $ 3 fins: 4 put y's rise 2.5 ps ahead of its fall
Nty_p y    ta   vdd  vdd pmos_rvt l=21n nfin=15  $ 15 fins: in the lane, rise within 0.5 ps of fall
Nty_n y    ta   vss  vss nmos_rvt l=21n nfin=9   $ 9 fins: twelve tapsel inputs and ibal's input
Nca_p ca   xc   vdd  vdd pmos_rvt l=21n nfin=4   $ matches the true side
Nca_n ca   xc   vss  vss nmos_rvt l=21n nfin=3   $ matches the true side
Ncy_p yb   ca   vdd  vdd pmos_rvt l=21n nfin=15  $ matches the true side
Ncy_n yb   ca   vss  vss nmos_rvt l=21n nfin=9   $ matches the true side

* ===============================================================
* wire load
* ===============================================================
Cw1  ib0 vss {0.15f*wire_scale}
Cw2  ib1 vss {0.15f*wire_scale}
Cw3  ib2 vss {0.15f*wire_scale}
Cw4  ib3 vss {0.15f*wire_scale}
Cw5  ir0 vss {0.15f*wire_scale}
Cw6  ir1 vss {0.15f*wire_scale}
Cw7  ir2 vss {0.15f*wire_scale}
Cw8  ir3 vss {0.15f*wire_scale}
Cw9  nt0 vss {0.15f*wire_scale}
Cw10 nt1 vss {0.15f*wire_scale}
Cw11 nt2 vss {0.15f*wire_scale}
Cw12 nt3 vss {0.15f*wire_scale}
Cw13 nc0 vss {0.15f*wire_scale}
Cw14 nc1 vss {0.15f*wire_scale}
Cw15 nc2 vss {0.15f*wire_scale}
Cw16 nc3 vss {0.15f*wire_scale}
Cw17 xt  vss {0.15f*wire_scale}
Cw18 xc  vss {0.15f*wire_scale}
Cw19 ta  vss {0.15f*wire_scale}
Cw20 ca  vss {0.15f*wire_scale}
Cw21 y   vss {0.15f*wire_scale}
Cw22 yb  vss {0.15f*wire_scale}

.ends qmux
