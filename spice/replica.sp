* ---------------------------------------------------------------
* replica.sp : PU and PD calibration replicas with node select
* ---------------------------------------------------------------
* pcodeb is active low, as on the driver's trim gates. Each replica is
* one quarter of a driver side lumped into one leg: the side's 32 leg
* resistors in parallel are 25 ohm, and its fins per slot are the sums
* over its twelve leg instances divided by four.

.subckt replica pcodeb0 pcodeb1 pcodeb2 pcodeb3 pcodeb4 pcodeb5 pcodeb6
+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6
+ sel selb rref cmp_in cmp_ref vdd vss

* ---- PU replica over Rref -----------------------------------------
* Data gates are tied on. The slot sizes of bits 1 and 0 cannot be a
* quarter of the side's 14 and 7 data fins, so their enables carry 1.5x
* instead of 2x data fins to hold each slot's series strength within 3 %.
Npubase  pu_leg  vss     vdd     vdd  pmos_rvt l=21n  nfin=47   $ side 187 / 4 = 46.75, rounded up
Npuen0   pu_s0   pcodeb0 vdd     vdd  pmos_rvt l=21n  nfin=3    $ 2 + 3 in series is 1.20 fins against 1.17
Npudat0  pu_leg  vss     pu_s0   vdd  pmos_rvt l=21n  nfin=2    $ side 7 / 4 = 1.75
Npuen1   pu_s1   pcodeb1 vdd     vdd  pmos_rvt l=21n  nfin=6    $ 4 + 6 in series is 2.40 fins against 2.33
Npudat1  pu_leg  vss     pu_s1   vdd  pmos_rvt l=21n  nfin=4    $ side 14 / 4 = 3.5
Npuen2   pu_s2   pcodeb2 vdd     vdd  pmos_rvt l=21n  nfin=14   $ 2x data fins
Npudat2  pu_leg  vss     pu_s2   vdd  pmos_rvt l=21n  nfin=7    $ side 28 / 4
Npuen3   pu_s3   pcodeb3 vdd     vdd  pmos_rvt l=21n  nfin=28   $ 2x data fins
Npudat3  pu_leg  vss     pu_s3   vdd  pmos_rvt l=21n  nfin=14   $ side 56 / 4
Npuen4   pu_s4   pcodeb4 vdd     vdd  pmos_rvt l=21n  nfin=56   $ 2x data fins
Npudat4  pu_leg  vss     pu_s4   vdd  pmos_rvt l=21n  nfin=28   $ side 112 / 4
Npuen5   pu_s5   pcodeb5 vdd     vdd  pmos_rvt l=21n  nfin=112  $ 2x data fins
Npudat5  pu_leg  vss     pu_s5   vdd  pmos_rvt l=21n  nfin=56   $ side 224 / 4
Npuen6   pu_s6   pcodeb6 vdd     vdd  pmos_rvt l=21n  nfin=224  $ 2x data fins
Npudat6  pu_leg  vss     pu_s6   vdd  pmos_rvt l=21n  nfin=112  $ side 448 / 4
Rpu      pu_leg  rref    {100*res_scale}                        $ eight 800 ohm leg resistors in parallel

* ---- PU copy for the PD step --------------------------------------
Ncpbase  cp_leg  vss     vdd     vdd  pmos_rvt l=21n  nfin=47   $ same as the PU replica
Ncpen0   cp_s0   pcodeb0 vdd     vdd  pmos_rvt l=21n  nfin=3    $ as in the PU replica
Ncpdat0  cp_leg  vss     cp_s0   vdd  pmos_rvt l=21n  nfin=2    $ as in the PU replica
Ncpen1   cp_s1   pcodeb1 vdd     vdd  pmos_rvt l=21n  nfin=6    $ as in the PU replica
Ncpdat1  cp_leg  vss     cp_s1   vdd  pmos_rvt l=21n  nfin=4    $ as in the PU replica
Ncpen2   cp_s2   pcodeb2 vdd     vdd  pmos_rvt l=21n  nfin=14   $ as in the PU replica
Ncpdat2  cp_leg  vss     cp_s2   vdd  pmos_rvt l=21n  nfin=7    $ as in the PU replica
Ncpen3   cp_s3   pcodeb3 vdd     vdd  pmos_rvt l=21n  nfin=28   $ as in the PU replica
Ncpdat3  cp_leg  vss     cp_s3   vdd  pmos_rvt l=21n  nfin=14   $ as in the PU replica
Ncpen4   cp_s4   pcodeb4 vdd     vdd  pmos_rvt l=21n  nfin=56   $ as in the PU replica
Ncpdat4  cp_leg  vss     cp_s4   vdd  pmos_rvt l=21n  nfin=28   $ as in the PU replica
Ncpen5   cp_s5   pcodeb5 vdd     vdd  pmos_rvt l=21n  nfin=112  $ as in the PU replica
Ncpdat5  cp_leg  vss     cp_s5   vdd  pmos_rvt l=21n  nfin=56   $ as in the PU replica
Ncpen6   cp_s6   pcodeb6 vdd     vdd  pmos_rvt l=21n  nfin=224  $ as in the PU replica
Ncpdat6  cp_leg  vss     cp_s6   vdd  pmos_rvt l=21n  nfin=112  $ as in the PU replica
Rcp      cp_leg  cp_out  {100*res_scale}                        $ as in the PU replica

* ---- split resistor ------------------------------------------------
* Two halves so that the midpoint is a node.
Rmid1    cp_out  mid     {200*res_scale}                        $ 400 in all: each replica drops vdd/4, as a leg does
Rmid2    mid     pd_out  {200*res_scale}                        $ other half, midpoint at vdd/2 on balance

* ---- PD replica ---------------------------------------------------
Rpd      pd_out  pd_leg  {100*res_scale}                        $ eight 800 ohm leg resistors in parallel
Npdbase  pd_leg  vdd     vss     vss  nmos_rvt l=21n  nfin=38   $ side 151 / 4 = 37.75, rounded up
Npden0   pd_s0   ncode0  vss     vss  nmos_rvt l=21n  nfin=2    $ 2x data fins
Npddat0  pd_leg  vdd     pd_s0   vss  nmos_rvt l=21n  nfin=1    $ side 4 / 4
Npden1   pd_s1   ncode1  vss     vss  nmos_rvt l=21n  nfin=4    $ 2x data fins
Npddat1  pd_leg  vdd     pd_s1   vss  nmos_rvt l=21n  nfin=2    $ side 8 / 4
Npden2   pd_s2   ncode2  vss     vss  nmos_rvt l=21n  nfin=8    $ 2x data fins
Npddat2  pd_leg  vdd     pd_s2   vss  nmos_rvt l=21n  nfin=4    $ side 16 / 4
Npden3   pd_s3   ncode3  vss     vss  nmos_rvt l=21n  nfin=16   $ 2x data fins
Npddat3  pd_leg  vdd     pd_s3   vss  nmos_rvt l=21n  nfin=8    $ side 32 / 4
Npden4   pd_s4   ncode4  vss     vss  nmos_rvt l=21n  nfin=32   $ 2x data fins
Npddat4  pd_leg  vdd     pd_s4   vss  nmos_rvt l=21n  nfin=16   $ side 64 / 4
Npden5   pd_s5   ncode5  vss     vss  nmos_rvt l=21n  nfin=64   $ 2x data fins
Npddat5  pd_leg  vdd     pd_s5   vss  nmos_rvt l=21n  nfin=32   $ side 128 / 4
Npden6   pd_s6   ncode6  vss     vss  nmos_rvt l=21n  nfin=128  $ 2x data fins
Npddat6  pd_leg  vdd     pd_s6   vss  nmos_rvt l=21n  nfin=64   $ side 256 / 4

* ---- reference ladder ---------------------------------------------
* 5 kohm units left cmp_ref 21 mV from vdd/2 at the first PD decision
* at ss_cold, 8 ns after the select change, against the comparator's
* input capacitance, and 9 of 16 seeds failed there.
Rlad1    vdd     ref34   {1k*res_scale}                         $ 175 uA at 0.7 V, ref12 at 1 kohm
Rlad2    ref34   ref12   {1k*res_scale}                         $ same unit as Rlad1 for matching
Rlad3    ref12   ref14   {1k*res_scale}                         $ same unit as Rlad1 for matching
Rlad4    ref14   vss     {1k*res_scale}                         $ same unit as Rlad1 for matching

* ---- node select --------------------------------------------------
* sel low passes the PU node and 3 vdd/4, sel high the PD midpoint and
* vdd/2. Gates of the comparator only, so no DC flows in the switches.
* 2-fin gates were too slow at mid rail at ss_cold into the comparator's
* input, and 16 fins left the comparator stuck low in one seed.
Ntpun    rref    selb    cmp_in  vss  nmos_rvt l=21n  nfin=8    $ 8 fins: settles the PD midpoint in 8 ns at ss_cold
Ntpup    rref    sel     cmp_in  vdd  pmos_rvt l=21n  nfin=8    $ matches the nmos half
Ntprn    ref34   selb    cmp_ref vss  nmos_rvt l=21n  nfin=8    $ same switch as the input side
Ntprp    ref34   sel     cmp_ref vdd  pmos_rvt l=21n  nfin=8    $ same switch as the input side
Ntdn     mid     sel     cmp_in  vss  nmos_rvt l=21n  nfin=8    $ same switch as the PU path
Ntdp     mid     selb    cmp_in  vdd  pmos_rvt l=21n  nfin=8    $ same switch as the PU path
Ntrn     ref12   sel     cmp_ref vss  nmos_rvt l=21n  nfin=8    $ same switch as the input side
Ntrp     ref12   selb    cmp_ref vdd  pmos_rvt l=21n  nfin=8    $ same switch as the input side

* ---- wire load ----------------------------------------------------
Cw1      pu_leg  vss     {0.15f*wire_scale}
Cw2      pu_s0   vss     {0.15f*wire_scale}
Cw3      pu_s1   vss     {0.15f*wire_scale}
Cw4      pu_s2   vss     {0.15f*wire_scale}
Cw5      pu_s3   vss     {0.15f*wire_scale}
Cw6      pu_s4   vss     {0.15f*wire_scale}
Cw7      pu_s5   vss     {0.15f*wire_scale}
Cw8      pu_s6   vss     {0.15f*wire_scale}
Cw9      rref    vss     {0.15f*wire_scale}
Cw10     cp_leg  vss     {0.15f*wire_scale}
Cw11     cp_s0   vss     {0.15f*wire_scale}
Cw12     cp_s1   vss     {0.15f*wire_scale}
Cw13     cp_s2   vss     {0.15f*wire_scale}
Cw14     cp_s3   vss     {0.15f*wire_scale}
Cw15     cp_s4   vss     {0.15f*wire_scale}
Cw16     cp_s5   vss     {0.15f*wire_scale}
Cw17     cp_s6   vss     {0.15f*wire_scale}
Cw18     cp_out  vss     {0.15f*wire_scale}
Cw19     mid     vss     {0.15f*wire_scale}
Cw20     pd_out  vss     {0.15f*wire_scale}
Cw21     pd_leg  vss     {0.15f*wire_scale}
Cw22     pd_s0   vss     {0.15f*wire_scale}
Cw23     pd_s1   vss     {0.15f*wire_scale}
Cw24     pd_s2   vss     {0.15f*wire_scale}
Cw25     pd_s3   vss     {0.15f*wire_scale}
Cw26     pd_s4   vss     {0.15f*wire_scale}
Cw27     pd_s5   vss     {0.15f*wire_scale}
Cw28     pd_s6   vss     {0.15f*wire_scale}
Cw29     ref34   vss     {0.15f*wire_scale}
Cw30     ref12   vss     {0.15f*wire_scale}
Cw31     ref14   vss     {0.15f*wire_scale}
Cw32     cmp_in  vss     {0.15f*wire_scale}
Cw33     cmp_ref vss     {0.15f*wire_scale}
.ends replica
