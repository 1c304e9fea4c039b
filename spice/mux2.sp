* ---------------------------------------------------------------
* mux2.sp : 2:1 transmission-gate mux, y = a when s is high
* ---------------------------------------------------------------
.subckt mux2 a b s y vdd vss

* select inverter
Nsp   sb  s   vdd vdd pmos_rvt l=21n nfin=2   $ 2 fins: sb close behind s, sets the TG overlap
Nsn   sb  s   vss vss nmos_rvt l=21n nfin=2   $ 2 fins: as above

* pass gates
Nan   x   s   a   vss nmos_rvt l=21n nfin=2   $ 2 fins: about 2 kohm into the 1 fF of x
Nap   x   sb  a   vdd pmos_rvt l=21n nfin=2   $ 2 fins: pairs with Nan for a full swing
Nbn   x   sb  b   vss nmos_rvt l=21n nfin=2   $ 2 fins: mirror of the a side
Nbp   x   s   b   vdd pmos_rvt l=21n nfin=2   $ 2 fins: as above

* output buffer
Nx1p  xb  x   vdd vdd pmos_rvt l=21n nfin=2   $ 2 fins: fanout of about 2 into the last stage
Nx1n  xb  x   vss vss nmos_rvt l=21n nfin=2   $ 2 fins: as above
Ny1p  y   xb  vdd vdd pmos_rvt l=21n nfin=3   $ 3 fins: same drive as the dff_ret output
Ny1n  y   xb  vss vss nmos_rvt l=21n nfin=3   $ 3 fins: as above

* wire load
Cw1 sb  vss {0.15f*wire_scale}
Cw2 x   vss {0.15f*wire_scale}
Cw3 xb  vss {0.15f*wire_scale}
Cw4 y   vss {0.15f*wire_scale}

.ends mux2
