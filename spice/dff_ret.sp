* ---------------------------------------------------------------
* dff_ret.sp : positive-edge C2MOS retiming flop
* ---------------------------------------------------------------
.subckt dff_ret d ck q vdd vss

* local inverted clock
Nckp  ckb ck  vdd vdd pmos_rvt l=21n nfin=2   $ 2 fins: ckb 6 ps behind ck at tt
Nckn  ckb ck  vss vss nmos_rvt l=21n nfin=2   $ 2 fins: as above

* input buffer
Ninp  di  d   vdd vdd pmos_rvt l=21n nfin=1   $ 1 fin: keeps the load on d small
Ninn  di  d   vss vss nmos_rvt l=21n nfin=1   $ 1 fin: drives only the master stack

* master, open while ck is low
Nmp1  mp  di  vdd vdd pmos_rvt l=21n nfin=2   $ 2 fins: d to m in 27 ps at ss_hot
Nmp2  m   ck  mp  vdd pmos_rvt l=21n nfin=2   $ 2 fins: clock device next to m for less charge sharing
Nmn2  m   ckb mn  vss nmos_rvt l=21n nfin=2   $ 2 fins: as above
Nmn1  mn  di  vss vss nmos_rvt l=21n nfin=2   $ 2 fins: matches the pull-up stack

* slave, open while ck is high
Nsp1  sp  m   vdd vdd pmos_rvt l=21n nfin=2   $ 2 fins: stacked pair charges s and the output gate
Nsp2  s   ckb sp  vdd pmos_rvt l=21n nfin=2   $ 2 fins: clock device next to s
Nsn2  s   ck  sn  vss nmos_rvt l=21n nfin=2   $ 2 fins: as above
Nsn1  sn  m   vss vss nmos_rvt l=21n nfin=2   $ 2 fins: matches the pull-up stack

* output inverter
Noutp q   s   vdd vdd pmos_rvt l=21n nfin=3   $ 3 fins: s to q 15 ps into 2 fF at tt
Noutn q   s   vss vss nmos_rvt l=21n nfin=3   $ 3 fins: as above

* wire load
Cw1 ckb vss {0.15f*wire_scale}
Cw2 di  vss {0.15f*wire_scale}
Cw3 mp  vss {0.15f*wire_scale}
Cw4 m   vss {0.15f*wire_scale}
Cw5 mn  vss {0.15f*wire_scale}
Cw6 sp  vss {0.15f*wire_scale}
Cw7 s   vss {0.15f*wire_scale}
Cw8 sn  vss {0.15f*wire_scale}
Cw9 q   vss {0.15f*wire_scale}

.ends dff_ret
