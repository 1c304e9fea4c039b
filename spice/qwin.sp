* ---------------------------------------------------------------
* qwin.sp : quarter-rate window pulses from the four phases
* ---------------------------------------------------------------
.subckt qwin ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3
+ w0 w1 w2 w3 wb0 wb1 wb2 wb3 vdd vss

* Window k is ph_k high and ph_k+1 low. wb_k comes from a NAND2 and w_k
* from a NOR2 of the complements, not from an inverter after the NAND, so
* both open on the same phase crossing. The selection node then rises
* through a NAND pull-down and a PMOS pass device and falls through a NOR
* pull-up and an NMOS pass device, one of each kind either way, so its
* rise and fall delays track over corners.
*
* Neighbouring windows overlap by a few picoseconds (4 to 7 ps at ss_hot
* with wire loads doubled). Both drivers then hold the selection node near
* mid-rail until the old gate shuts, the same way in every window, so the
* overlap adds no pattern dependence. Closing devices of 8 fins, which
* turned the overlap into a 1 ps gap, gave 0.7 ps more dm to dmb skew
* there.

* ===============================================================
* active-low windows, NAND2 of ph_k and phb_k+1
* ===============================================================
Nna0t wb0  ph0  na0  vss nmos_rvt l=21n nfin=8   $ 8 fins: opening edge into six PMOS gates
Nna0b na0  phb1 vss  vss nmos_rvt l=21n nfin=8   $ 8 fins: steady on while the window opens
Npa0a wb0  ph0  vdd  vdd pmos_rvt l=21n nfin=4   $ 4 fins: closing needs no stack
Npa0b wb0  phb1 vdd  vdd pmos_rvt l=21n nfin=4   $ 4 fins: closing edge, as above

Nna1t wb1  ph1  na1  vss nmos_rvt l=21n nfin=8   $ as window 0
Nna1b na1  phb2 vss  vss nmos_rvt l=21n nfin=8   $ as window 0
Npa1a wb1  ph1  vdd  vdd pmos_rvt l=21n nfin=4   $ as window 0
Npa1b wb1  phb2 vdd  vdd pmos_rvt l=21n nfin=4   $ as window 0

Nna2t wb2  ph2  na2  vss nmos_rvt l=21n nfin=8   $ as window 0
Nna2b na2  phb3 vss  vss nmos_rvt l=21n nfin=8   $ as window 0
Npa2a wb2  ph2  vdd  vdd pmos_rvt l=21n nfin=4   $ as window 0
Npa2b wb2  phb3 vdd  vdd pmos_rvt l=21n nfin=4   $ as window 0

Nna3t wb3  ph3  na3  vss nmos_rvt l=21n nfin=8   $ as window 0
Nna3b na3  phb0 vss  vss nmos_rvt l=21n nfin=8   $ as window 0
Npa3a wb3  ph3  vdd  vdd pmos_rvt l=21n nfin=4   $ as window 0
Npa3b wb3  phb0 vdd  vdd pmos_rvt l=21n nfin=4   $ as window 0

* ===============================================================
* active-high windows, NOR2 of phb_k and ph_k+1
* ===============================================================
Npo0t w0   phb0 po0  vdd pmos_rvt l=21n nfin=10  $ 10 fins: opening edge into six NMOS gates
Npo0b po0  ph1  vdd  vdd pmos_rvt l=21n nfin=10  $ 10 fins: steady on while the window opens
Nno0a w0   phb0 vss  vss nmos_rvt l=21n nfin=4   $ 4 fins: closing needs no stack
Nno0b w0   ph1  vss  vss nmos_rvt l=21n nfin=4   $ 4 fins: closing edge, as above

Npo1t w1   phb1 po1  vdd pmos_rvt l=21n nfin=10  $ as window 0
Npo1b po1  ph2  vdd  vdd pmos_rvt l=21n nfin=10  $ as window 0
Nno1a w1   phb1 vss  vss nmos_rvt l=21n nfin=4   $ as window 0
Nno1b w1   ph2  vss  vss nmos_rvt l=21n nfin=4   $ as window 0

Npo2t w2   phb2 po2  vdd pmos_rvt l=21n nfin=10  $ as window 0
Npo2b po2  ph3  vdd  vdd pmos_rvt l=21n nfin=10  $ as window 0
Nno2a w2   phb2 vss  vss nmos_rvt l=21n nfin=4   $ as window 0
Nno2b w2   ph3  vss  vss nmos_rvt l=21n nfin=4   $ as window 0

Npo3t w3   phb3 po3  vdd pmos_rvt l=21n nfin=10  $ as window 0
Npo3b po3  ph0  vdd  vdd pmos_rvt l=21n nfin=10  $ as window 0
Nno3a w3   phb3 vss  vss nmos_rvt l=21n nfin=4   $ as window 0
Nno3b w3   ph0  vss  vss nmos_rvt l=21n nfin=4   $ as window 0

* ===============================================================
* wire load
* ===============================================================
Cw1  na0 vss {0.15f*wire_scale}
Cw2  na1 vss {0.15f*wire_scale}
Cw3  na2 vss {0.15f*wire_scale}
Cw4  na3 vss {0.15f*wire_scale}
Cw5  po0 vss {0.15f*wire_scale}
Cw6  po1 vss {0.15f*wire_scale}
Cw7  po2 vss {0.15f*wire_scale}
Cw8  po3 vss {0.15f*wire_scale}

* The window nets run to all three muxes, so each carries three lengths.
Cw9  wb0 vss {0.45f*wire_scale}
Cw10 wb1 vss {0.45f*wire_scale}
Cw11 wb2 vss {0.45f*wire_scale}
Cw12 wb3 vss {0.45f*wire_scale}
Cw13 w0  vss {0.45f*wire_scale}
Cw14 w1  vss {0.45f*wire_scale}
Cw15 w2  vss {0.45f*wire_scale}
Cw16 w3  vss {0.45f*wire_scale}

.ends qwin
