* ---------------------------------------------------------------
* sst_leg.sp : SST leg with four binary impedance trim slots
* ---------------------------------------------------------------
* The pull-up trim enables pt0..pt3 are active low. The enable sits at
* the rail and the data FET at the leg node, so the pre-driver load does
* not move with the impedance code.

.subckt sst_leg in pt0 pt1 pt2 pt3 nt0 nt1 nt2 nt3 pad vddd vss
+ pbase=6 nbase=5 rleg=800
+ pdata0=1 pdata1=1 pdata2=1 pdata3=1 penable0=2 penable1=2 penable2=2 penable3=2
+ ndata0=1 ndata1=1 ndata2=1 ndata3=1 nenable0=2 nenable1=2 nenable2=2 nenable3=2

* ---- base devices ------------------------------------------------
Npbase   leg in  vddd  vddd  pmos_rvt l=21n nfin={pbase}     $ sized for ff_cold with every trim off
Nnbase   leg in  vss   vss   nmos_rvt l=21n nfin={nbase}     $ sized for ff_cold with every trim off

* ---- pull-up trim slots -------------------------------------------
* Enables carry twice the data fins, so a slot is 2/3 of its data fins
* and the data gate load stays low.
Npen0    ps0 pt0 vddd  vddd  pmos_rvt l=21n nfin={penable0}  $ static, 2x data fins
Npdat0   leg in  ps0   vddd  pmos_rvt l=21n nfin={pdata0}    $ binary share of its bit
Npen1    ps1 pt1 vddd  vddd  pmos_rvt l=21n nfin={penable1}  $ static, 2x data fins
Npdat1   leg in  ps1   vddd  pmos_rvt l=21n nfin={pdata1}    $ binary share of its bit
Npen2    ps2 pt2 vddd  vddd  pmos_rvt l=21n nfin={penable2}  $ static, 2x data fins
Npdat2   leg in  ps2   vddd  pmos_rvt l=21n nfin={pdata2}    $ binary share of its bit
Npen3    ps3 pt3 vddd  vddd  pmos_rvt l=21n nfin={penable3}  $ static, 2x data fins
Npdat3   leg in  ps3   vddd  pmos_rvt l=21n nfin={pdata3}    $ binary share of its bit

* ---- pull-down trim slots -----------------------------------------
Nnen0    ns0 nt0 vss   vss   nmos_rvt l=21n nfin={nenable0}  $ static, 2x data fins
Nndat0   leg in  ns0   vss   nmos_rvt l=21n nfin={ndata0}    $ binary share of its bit
Nnen1    ns1 nt1 vss   vss   nmos_rvt l=21n nfin={nenable1}  $ static, 2x data fins
Nndat1   leg in  ns1   vss   nmos_rvt l=21n nfin={ndata1}    $ binary share of its bit
Nnen2    ns2 nt2 vss   vss   nmos_rvt l=21n nfin={nenable2}  $ static, 2x data fins
Nndat2   leg in  ns2   vss   nmos_rvt l=21n nfin={ndata2}    $ binary share of its bit
Nnen3    ns3 nt3 vss   vss   nmos_rvt l=21n nfin={nenable3}  $ static, 2x data fins
Nndat3   leg in  ns3   vss   nmos_rvt l=21n nfin={ndata3}    $ binary share of its bit

* ---- series resistor ----------------------------------------------
Rleg     leg pad {rleg*res_scale}

* ---- wire load ----------------------------------------------------
Cw1      leg vss {0.15f*wire_scale}
Cw2      ps0 vss {0.15f*wire_scale}
Cw3      ps1 vss {0.15f*wire_scale}
Cw4      ps2 vss {0.15f*wire_scale}
Cw5      ps3 vss {0.15f*wire_scale}
Cw6      ns0 vss {0.15f*wire_scale}
Cw7      ns1 vss {0.15f*wire_scale}
Cw8      ns2 vss {0.15f*wire_scale}
Cw9      ns3 vss {0.15f*wire_scale}
Cw10     pad vss {0.15f*wire_scale}
.ends sst_leg
