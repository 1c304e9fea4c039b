* ---------------------------------------------------------------
* div2.sp : divide-by-two for the 2 GHz and 1 GHz clocks
* ---------------------------------------------------------------
.subckt div2 ck ckb rstb q qb vdd vss

* Differential C2MOS master-slave toggle. The slave holds s (true) and
* sb (complement) on a weak cross-coupled pair, and q and qb each come
* from one equal inverter, so the two outputs cross together.

* reset polarity
Nrp   rst  rstb vdd vdd pmos_rvt l=21n nfin=1   $ 1 fin: drives two reset gates, timing free
Nrn   rst  rstb vss vss nmos_rvt l=21n nfin=1   $ 1 fin: as above

* master, open while ck is low, ma = !s and mab = s
Nmap1 map  s    vdd vdd pmos_rvt l=21n nfin=2   $ 2 fins: has half a 4 GHz cycle to settle
Nmap2 ma   ck   map vdd pmos_rvt l=21n nfin=2   $ 2 fins: clock device next to ma
Nman2 ma   ckb  man vss nmos_rvt l=21n nfin=2   $ 2 fins: as above
Nman1 man  s    vss vss nmos_rvt l=21n nfin=2   $ 2 fins: matches the pull-up stack
Nmbp1 mbp  sb   vdd vdd pmos_rvt l=21n nfin=2   $ 2 fins: mirror of the ma side
Nmbp2 mab  ck   mbp vdd pmos_rvt l=21n nfin=2   $ 2 fins: as above
Nmbn2 mab  ckb  mbn vss nmos_rvt l=21n nfin=2   $ 2 fins: as above
Nmbn1 mbn  sb   vss vss nmos_rvt l=21n nfin=2   $ 2 fins: as above

* slave, open while ck is high, s = !mab and sb = !ma
Nsap1 sap  mab  vdd vdd pmos_rvt l=21n nfin=4   $ 4 fins: one more than the nmos so s rises with sb falling
Nsap2 s    ckb  sap vdd pmos_rvt l=21n nfin=4   $ 4 fins: clock device next to s
Nsan2 s    ck   san vss nmos_rvt l=21n nfin=3   $ 3 fins: stack overrides the 1 fin keeper
Nsan1 san  mab  vss vss nmos_rvt l=21n nfin=3   $ 3 fins: as above
Nsbp1 sbp  ma   vdd vdd pmos_rvt l=21n nfin=4   $ 4 fins: mirror of the s side
Nsbp2 sb   ckb  sbp vdd pmos_rvt l=21n nfin=4   $ 4 fins: as above
Nsbn2 sb   ck   sbn vss nmos_rvt l=21n nfin=3   $ 3 fins: as above
Nsbn1 sbn  ma   vss vss nmos_rvt l=21n nfin=3   $ 3 fins: as above

* slave keeper
Nkp1  s    sb   vdd vdd pmos_rvt l=21n nfin=1   $ 1 fin: smallest device, holds s while ck is low
Nkn1  s    sb   vss vss nmos_rvt l=21n nfin=1   $ 1 fin: as above
Nkp2  sb   s    vdd vdd pmos_rvt l=21n nfin=1   $ 1 fin: as above
Nkn2  sb   s    vss vss nmos_rvt l=21n nfin=1   $ 1 fin: as above

* outputs
Nqp   q    sb   vdd vdd pmos_rvt l=21n nfin=7   $ 7 fins: 8 fF of ser84 clock load, 23 ps 20-80 % at tt
Nqn   q    sb   vss vss nmos_rvt l=21n nfin=6   $ 6 fins: falls as fast as the pmos rises
Nqbp  qb   s    vdd vdd pmos_rvt l=21n nfin=7   $ 7 fins: matches q
Nqbn  qb   s    vss vss nmos_rvt l=21n nfin=6   $ 6 fins: matches q

* Reset also forces the master to the state that keeps s low, so the open
* slave never fights the reset. The master stack loses to the 4 fin pulls.
Nrsn  s    rst  vss vss nmos_rvt l=21n nfin=2   $ 2 fins: overrides the 1 fin keeper
Nrsp  sb   rstb vdd vdd pmos_rvt l=21n nfin=2   $ 2 fins: as above
Nrmn  ma   rst  vss vss nmos_rvt l=21n nfin=4   $ 4 fins: beats the 2 fin stacked master pull-up
Nrmp  mab  rstb vdd vdd pmos_rvt l=21n nfin=4   $ 4 fins: beats the 2 fin stacked master pull-down

* wire load
Cw1  rst  vss {0.15f*wire_scale}
Cw2  map  vss {0.15f*wire_scale}
Cw3  ma   vss {0.15f*wire_scale}
Cw4  man  vss {0.15f*wire_scale}
Cw5  mbp  vss {0.15f*wire_scale}
Cw6  mab  vss {0.15f*wire_scale}
Cw7  mbn  vss {0.15f*wire_scale}
Cw8  sap  vss {0.15f*wire_scale}
Cw9  s    vss {0.15f*wire_scale}
Cw10 san  vss {0.15f*wire_scale}
Cw11 sbp  vss {0.15f*wire_scale}
Cw12 sb   vss {0.15f*wire_scale}
Cw13 sbn  vss {0.15f*wire_scale}
Cw14 q    vss {0.15f*wire_scale}
Cw15 qb   vss {0.15f*wire_scale}

.ends div2
