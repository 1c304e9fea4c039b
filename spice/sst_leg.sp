* ---------------------------------------------------------------
* sst_leg.sp : SST leg, base branch and four trim slots
* ---------------------------------------------------------------
* The pull-up trim enables pt0..pt3 are active low.
*
* Every trim slot has its own resistor to the pad. A slot is a whole
* number of unit cells (1 data and 2 enable fins on each side, rslot
* times the cell count), so the conductance that a code adds does not
* depend on how much of the leg is already on. Through one shared leg
* resistor the steps shrank about 6x from code 0 to 127.
*
* In a slot the data FET sits at the rail and the enable at the slot
* node. With the enable at the rail, a disabled slot's middle node
* charged through a data FET of little gate drive, about 0.1 V in 50 ps
* at ff_cold, and that current reached the pad through the slot resistor.

.subckt sst_leg in pt0 pt1 pt2 pt3 nt0 nt1 nt2 nt3 pad vddd vss
+ pbase=6 nbase=5 rleg=800
+ pdata0=1 pdata1=1 pdata2=1 pdata3=1 penable0=2 penable1=2 penable2=2 penable3=2
+ ndata0=1 ndata1=1 ndata2=1 ndata3=1 nenable0=2 nenable1=2 nenable2=2 nenable3=2
+ rslot0=22000 rslot1=22000 rslot2=22000 rslot3=22000

* ---- base branch ----------------------------------------------------
Npbase   leg   in  vddd  vddd  pmos_rvt l=21n nfin={pbase}     $ sized for ff_cold with every trim off
Nnbase   leg   in  vss   vss   nmos_rvt l=21n nfin={nbase}     $ sized for ff_cold with every trim off
Rleg     leg   pad {rleg*res_scale}

* ---- pull-up trim slots ---------------------------------------------
Npdat0   ps0   in  vddd  vddd  pmos_rvt l=21n nfin={pdata0}    $ one fin a cell
Npen0    ps0   pt0 slot0 vddd  pmos_rvt l=21n nfin={penable0}  $ static, 2x data fins
Npdat1   ps1   in  vddd  vddd  pmos_rvt l=21n nfin={pdata1}    $ one fin a cell
Npen1    ps1   pt1 slot1 vddd  pmos_rvt l=21n nfin={penable1}  $ static, 2x data fins
Npdat2   ps2   in  vddd  vddd  pmos_rvt l=21n nfin={pdata2}    $ one fin a cell
Npen2    ps2   pt2 slot2 vddd  pmos_rvt l=21n nfin={penable2}  $ static, 2x data fins
Npdat3   ps3   in  vddd  vddd  pmos_rvt l=21n nfin={pdata3}    $ one fin a cell
Npen3    ps3   pt3 slot3 vddd  pmos_rvt l=21n nfin={penable3}  $ static, 2x data fins

* ---- pull-down trim slots -------------------------------------------
Nndat0   ns0   in  vss   vss   nmos_rvt l=21n nfin={ndata0}    $ one fin a cell
Nnen0    ns0   nt0 slot0 vss   nmos_rvt l=21n nfin={nenable0}  $ static, 2x data fins
Nndat1   ns1   in  vss   vss   nmos_rvt l=21n nfin={ndata1}    $ one fin a cell
Nnen1    ns1   nt1 slot1 vss   nmos_rvt l=21n nfin={nenable1}  $ static, 2x data fins
Nndat2   ns2   in  vss   vss   nmos_rvt l=21n nfin={ndata2}    $ one fin a cell
Nnen2    ns2   nt2 slot2 vss   nmos_rvt l=21n nfin={nenable2}  $ static, 2x data fins
Nndat3   ns3   in  vss   vss   nmos_rvt l=21n nfin={ndata3}    $ one fin a cell
Nnen3    ns3   nt3 slot3 vss   nmos_rvt l=21n nfin={nenable3}  $ static, 2x data fins

* ---- slot resistors -------------------------------------------------
* Shared by the pull-up and pull-down of a slot, as Rleg is.
Rslot0   slot0 pad {rslot0*res_scale}
Rslot1   slot1 pad {rslot1*res_scale}
Rslot2   slot2 pad {rslot2*res_scale}
Rslot3   slot3 pad {rslot3*res_scale}

* ---- wire load ------------------------------------------------------
Cw1      leg   vss {0.15f*wire_scale}
Cw2      ps0   vss {0.15f*wire_scale}
Cw3      ps1   vss {0.15f*wire_scale}
Cw4      ps2   vss {0.15f*wire_scale}
Cw5      ps3   vss {0.15f*wire_scale}
Cw6      ns0   vss {0.15f*wire_scale}
Cw7      ns1   vss {0.15f*wire_scale}
Cw8      ns2   vss {0.15f*wire_scale}
Cw9      ns3   vss {0.15f*wire_scale}
Cw10     pad   vss {0.15f*wire_scale}
Cw11     slot0 vss {0.15f*wire_scale}
Cw12     slot1 vss {0.15f*wire_scale}
Cw13     slot2 vss {0.15f*wire_scale}
Cw14     slot3 vss {0.15f*wire_scale}
.ends sst_leg
