* ---------------------------------------------------------------
* replica.sp : PU and PD calibration replicas with node select
* ---------------------------------------------------------------
* pcodeb is active low, as on the driver's trim gates. Each replica is
* one quarter of a driver side. Its base branch has a quarter of the
* side's base fins behind four times the side's 45 ohm, and its slot for
* bit b is 2^b of the driver's unit cells, where a side has 4 x 2^b.
* en low powers the block down. Every leg and the ladder are cut, the
* PU select opens so that nothing reaches Rref, and cmp_in and cmp_ref
* are parked at vdd.

.subckt replica pcodeb0 pcodeb1 pcodeb2 pcodeb3 pcodeb4 pcodeb5 pcodeb6
+ ncode0 ncode1 ncode2 ncode3 ncode4 ncode5 ncode6
+ sel selb en rref cmp_in cmp_ref vdd vss

* ---- PU replica over Rref -----------------------------------------
* Data gates take enb, which is at vss while the block is on, so the
* leg is the driver's leg with its data on. Each slot has its own
* resistor, as in sst_leg, so the replica stays a quarter of a side at
* every code.
Npubase  pu_leg  enb     vdd     vdd  pmos_rvt l=21n  nfin=82  $ side 328 / 4
Rpu      pu_leg  rref    {180*res_scale}                        $ the side's base resistors, four times
Npudat0  pu_s0   enb     vdd     vdd  pmos_rvt l=21n  nfin=1   $ 1 cell, side 4
Npuen0   pu_s0   pcodeb0 pu_t0   vdd  pmos_rvt l=21n  nfin=2   $ 2x data fins
Rpu0     pu_t0   rref    {22150*res_scale}
Npudat1  pu_s1   enb     vdd     vdd  pmos_rvt l=21n  nfin=2   $ 2 cells, side 8
Npuen1   pu_s1   pcodeb1 pu_t1   vdd  pmos_rvt l=21n  nfin=4   $ 2x data fins
Rpu1     pu_t1   rref    {11075*res_scale}
Npudat2  pu_s2   enb     vdd     vdd  pmos_rvt l=21n  nfin=4   $ 4 cells, side 16
Npuen2   pu_s2   pcodeb2 pu_t2   vdd  pmos_rvt l=21n  nfin=8   $ 2x data fins
Rpu2     pu_t2   rref    {5537.5*res_scale}
Npudat3  pu_s3   enb     vdd     vdd  pmos_rvt l=21n  nfin=8   $ 8 cells, side 32
Npuen3   pu_s3   pcodeb3 pu_t3   vdd  pmos_rvt l=21n  nfin=16  $ 2x data fins
Rpu3     pu_t3   rref    {2768.75*res_scale}
Npudat4  pu_s4   enb     vdd     vdd  pmos_rvt l=21n  nfin=16  $ 16 cells, side 64
Npuen4   pu_s4   pcodeb4 pu_t4   vdd  pmos_rvt l=21n  nfin=32  $ 2x data fins
Rpu4     pu_t4   rref    {1384.38*res_scale}
Npudat5  pu_s5   enb     vdd     vdd  pmos_rvt l=21n  nfin=32  $ 32 cells, side 128
Npuen5   pu_s5   pcodeb5 pu_t5   vdd  pmos_rvt l=21n  nfin=64  $ 2x data fins
Rpu5     pu_t5   rref    {692.188*res_scale}
Npudat6  pu_s6   enb     vdd     vdd  pmos_rvt l=21n  nfin=64  $ 64 cells, side 256
Npuen6   pu_s6   pcodeb6 pu_t6   vdd  pmos_rvt l=21n  nfin=128 $ 2x data fins
Rpu6     pu_t6   rref    {346.094*res_scale}

* ---- PU copy for the PD step --------------------------------------
Ncpbase  cp_leg  enb     vdd     vdd  pmos_rvt l=21n  nfin=82  $ as in the PU replica
Rcp      cp_leg  cp_out  {180*res_scale}                        $ as in the PU replica
Ncpdat0  cp_s0   enb     vdd     vdd  pmos_rvt l=21n  nfin=1   $ as in the PU replica
Ncpen0   cp_s0   pcodeb0 cp_t0   vdd  pmos_rvt l=21n  nfin=2   $ as in the PU replica
Rcp0     cp_t0   cp_out  {22150*res_scale}
Ncpdat1  cp_s1   enb     vdd     vdd  pmos_rvt l=21n  nfin=2   $ as in the PU replica
Ncpen1   cp_s1   pcodeb1 cp_t1   vdd  pmos_rvt l=21n  nfin=4   $ as in the PU replica
Rcp1     cp_t1   cp_out  {11075*res_scale}
Ncpdat2  cp_s2   enb     vdd     vdd  pmos_rvt l=21n  nfin=4   $ as in the PU replica
Ncpen2   cp_s2   pcodeb2 cp_t2   vdd  pmos_rvt l=21n  nfin=8   $ as in the PU replica
Rcp2     cp_t2   cp_out  {5537.5*res_scale}
Ncpdat3  cp_s3   enb     vdd     vdd  pmos_rvt l=21n  nfin=8   $ as in the PU replica
Ncpen3   cp_s3   pcodeb3 cp_t3   vdd  pmos_rvt l=21n  nfin=16  $ as in the PU replica
Rcp3     cp_t3   cp_out  {2768.75*res_scale}
Ncpdat4  cp_s4   enb     vdd     vdd  pmos_rvt l=21n  nfin=16  $ as in the PU replica
Ncpen4   cp_s4   pcodeb4 cp_t4   vdd  pmos_rvt l=21n  nfin=32  $ as in the PU replica
Rcp4     cp_t4   cp_out  {1384.38*res_scale}
Ncpdat5  cp_s5   enb     vdd     vdd  pmos_rvt l=21n  nfin=32  $ as in the PU replica
Ncpen5   cp_s5   pcodeb5 cp_t5   vdd  pmos_rvt l=21n  nfin=64  $ as in the PU replica
Rcp5     cp_t5   cp_out  {692.188*res_scale}
Ncpdat6  cp_s6   enb     vdd     vdd  pmos_rvt l=21n  nfin=64  $ as in the PU replica
Ncpen6   cp_s6   pcodeb6 cp_t6   vdd  pmos_rvt l=21n  nfin=128 $ as in the PU replica
Rcp6     cp_t6   cp_out  {346.094*res_scale}

* ---- split resistor ------------------------------------------------
* Two halves so that the midpoint is a node.
Rmid1    cp_out  mid     {200*res_scale}                        $ 400 in all: each replica drops vdd/4, as a leg does
Rmid2    mid     pd_out  {200*res_scale}                        $ other half, midpoint at vdd/2 on balance

* ---- PD replica ---------------------------------------------------
* Data gates take enh, at vdd while the block is on.
Rpd      pd_out  pd_leg  {180*res_scale}                        $ the side's base resistors, four times
Npdbase  pd_leg  enh     vss     vss  nmos_rvt l=21n  nfin=60  $ side 240 / 4
Rpd0     pd_out  pd_t0   {22150*res_scale}
Npden0   pd_s0   ncode0  pd_t0   vss  nmos_rvt l=21n  nfin=2   $ 2x data fins
Npddat0  pd_s0   enh     vss     vss  nmos_rvt l=21n  nfin=1   $ 1 cell
Rpd1     pd_out  pd_t1   {11075*res_scale}
Npden1   pd_s1   ncode1  pd_t1   vss  nmos_rvt l=21n  nfin=4   $ 2x data fins
Npddat1  pd_s1   enh     vss     vss  nmos_rvt l=21n  nfin=2   $ 2 cells
Rpd2     pd_out  pd_t2   {5537.5*res_scale}
Npden2   pd_s2   ncode2  pd_t2   vss  nmos_rvt l=21n  nfin=8   $ 2x data fins
Npddat2  pd_s2   enh     vss     vss  nmos_rvt l=21n  nfin=4   $ 4 cells
Rpd3     pd_out  pd_t3   {2768.75*res_scale}
Npden3   pd_s3   ncode3  pd_t3   vss  nmos_rvt l=21n  nfin=16  $ 2x data fins
Npddat3  pd_s3   enh     vss     vss  nmos_rvt l=21n  nfin=8   $ 8 cells
Rpd4     pd_out  pd_t4   {1384.38*res_scale}
Npden4   pd_s4   ncode4  pd_t4   vss  nmos_rvt l=21n  nfin=32  $ 2x data fins
Npddat4  pd_s4   enh     vss     vss  nmos_rvt l=21n  nfin=16  $ 16 cells
Rpd5     pd_out  pd_t5   {692.188*res_scale}
Npden5   pd_s5   ncode5  pd_t5   vss  nmos_rvt l=21n  nfin=64  $ 2x data fins
Npddat5  pd_s5   enh     vss     vss  nmos_rvt l=21n  nfin=32  $ 32 cells
Rpd6     pd_out  pd_t6   {346.094*res_scale}
Npden6   pd_s6   ncode6  pd_t6   vss  nmos_rvt l=21n  nfin=128 $ 2x data fins
Npddat6  pd_s6   enh     vss     vss  nmos_rvt l=21n  nfin=64  $ 64 cells

* ---- reference ladder ---------------------------------------------
* 5 kohm units left cmp_ref 21 mV from vdd/2 at the first PD decision
* at ss_cold, 8 ns after the select change, against the comparator's
* input capacitance, and 9 of 16 seeds failed there.
* The header and footer below cut the ladder in power-down. Each end
* unit is short by their on-resistance, the middle of its corner range,
* so the taps keep their ratios.
Rlad1    lad_top ref34   {1k*res_scale - 3.2}                   $ 175 uA at 0.7 V, ref12 at 1 kohm
Rlad2    ref34   ref12   {1k*res_scale}                         $ same unit as Rlad1 for matching
Rlad3    ref12   ref14   {1k*res_scale}                         $ same unit as Rlad1 for matching
Rlad4    ref14   lad_bot {1k*res_scale - 3.2}                   $ same unit as Rlad1 for matching

* ---- node select --------------------------------------------------
* sel low passes the PU node and 3 vdd/4, sel high the PD midpoint and
* vdd/2. Gates of the comparator only, so no DC flows in the switches.
* The PU pair takes sel through a gate with en (pu_on, pu_onb below).
* 2-fin gates were too slow at mid rail at ss_cold into the comparator's
* input, and 16 fins left the comparator stuck low in one seed.
Ntpun    rref    pu_on   cmp_in  vss  nmos_rvt l=21n  nfin=8    $ 8 fins: settles the PD midpoint in 8 ns at ss_cold
Ntpup    rref    pu_onb  cmp_in  vdd  pmos_rvt l=21n  nfin=8    $ matches the nmos half
Ntprn    ref34   pu_on   cmp_ref vss  nmos_rvt l=21n  nfin=8    $ same switch as the input side
Ntprp    ref34   pu_onb  cmp_ref vdd  pmos_rvt l=21n  nfin=8    $ same switch as the input side
Ntdn     mid     sel     cmp_in  vss  nmos_rvt l=21n  nfin=8    $ same switch as the PU path
Ntdp     mid     selb    cmp_in  vdd  pmos_rvt l=21n  nfin=8    $ same switch as the PU path
Ntrn     ref12   sel     cmp_ref vss  nmos_rvt l=21n  nfin=8    $ same switch as the input side
Ntrp     ref12   selb    cmp_ref vdd  pmos_rvt l=21n  nfin=8    $ same switch as the input side

* ---- power-down ---------------------------------------------------
Nenbp    enb     en      vdd     vdd  pmos_rvt l=21n  nfin=16   $ drives 3,240 PMOS fins of leg and header gates
Nenbn    enb     en      vss     vss  nmos_rvt l=21n  nfin=16   $ same as Nenbp
Nenhp    enh     enb     vdd     vdd  pmos_rvt l=21n  nfin=16   $ drives 2,240 NMOS fins of leg and footer gates
Nenhn    enh     enb     vss     vss  nmos_rvt l=21n  nfin=16   $ same as Nenhp
Nladp    lad_top enb     vdd     vdd  pmos_rvt l=21n  nfin=2816 $ 1.375 x the footer, the tt ratio of P to N on-resistance, so ref12 stays at vdd/2
Nladn    lad_bot enh     vss     vss  nmos_rvt l=21n  nfin=2048 $ 2.2 to 4.1 ohm over corners, 3.2 ohm taken off Rlad4

* PU select, pu_on = sel low and en high
Npsp1    pu_x    sel     vdd     vdd  pmos_rvt l=21n  nfin=8    $ stacked PMOS at twice the NMOS
Npsp2    pu_on   enb     pu_x    vdd  pmos_rvt l=21n  nfin=8    $ as Npsp1
Npsn1    pu_on   sel     vss     vss  nmos_rvt l=21n  nfin=4    $ pu_on drives 16 fins of select gates
Npsn2    pu_on   enb     vss     vss  nmos_rvt l=21n  nfin=4    $ as Npsn1
Npsbp    pu_onb  pu_on   vdd     vdd  pmos_rvt l=21n  nfin=4    $ pu_onb drives 16 fins of select gates
Npsbn    pu_onb  pu_on   vss     vss  nmos_rvt l=21n  nfin=4    $ as Npsbp

* Parked at vdd, the comparator's inputs keep its Miller dummies on,
* so its operating point still solves. At vss it failed outright.
Nparki   cmp_in  enh     vdd     vdd  pmos_rvt l=21n  nfin=1    $ parks only, leaks under 1 nA into cmp_in when on
Nparkr   cmp_ref enh     vdd     vdd  pmos_rvt l=21n  nfin=1    $ same as Nparki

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
Cw34     pu_t0   vss     {0.15f*wire_scale}
Cw35     pu_t1   vss     {0.15f*wire_scale}
Cw36     pu_t2   vss     {0.15f*wire_scale}
Cw37     pu_t3   vss     {0.15f*wire_scale}
Cw38     pu_t4   vss     {0.15f*wire_scale}
Cw39     pu_t5   vss     {0.15f*wire_scale}
Cw40     pu_t6   vss     {0.15f*wire_scale}
Cw41     cp_t0   vss     {0.15f*wire_scale}
Cw42     cp_t1   vss     {0.15f*wire_scale}
Cw43     cp_t2   vss     {0.15f*wire_scale}
Cw44     cp_t3   vss     {0.15f*wire_scale}
Cw45     cp_t4   vss     {0.15f*wire_scale}
Cw46     cp_t5   vss     {0.15f*wire_scale}
Cw47     cp_t6   vss     {0.15f*wire_scale}
Cw48     pd_t0   vss     {0.15f*wire_scale}
Cw49     pd_t1   vss     {0.15f*wire_scale}
Cw50     pd_t2   vss     {0.15f*wire_scale}
Cw51     pd_t3   vss     {0.15f*wire_scale}
Cw52     pd_t4   vss     {0.15f*wire_scale}
Cw53     pd_t5   vss     {0.15f*wire_scale}
Cw54     pd_t6   vss     {0.15f*wire_scale}
Cw55     enb     vss     {0.15f*wire_scale}
Cw56     enh     vss     {0.15f*wire_scale}
Cw57     lad_top vss     {0.15f*wire_scale}
Cw58     lad_bot vss     {0.15f*wire_scale}
Cw59     pu_x    vss     {0.15f*wire_scale}
Cw60     pu_on   vss     {0.15f*wire_scale}
Cw61     pu_onb  vss     {0.15f*wire_scale}
.ends replica
