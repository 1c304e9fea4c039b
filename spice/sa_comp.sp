* ---------------------------------------------------------------
* sa_comp.sp : StrongARM comparator with preamps and SR latch
* ---------------------------------------------------------------
* q is high after a rising clk edge when inp is above inn, and both
* outputs hold while clk is low. The preamps are static, so the inputs
* never see a clocked node. A large pair clocked straight from cmp_in
* (about 1 kohm) and cmp_ref (about 5 kohm) was kicked into more than
* 20 mV of offset by the unequal source impedances. The preamps draw
* 140 to 310 uA from vdd while en is high. en low cuts the bias, holds
* the StrongARM in precharge whatever clk does, and parks q low and qb
* high.

.subckt sa_comp inp inn clk en q qb vdd vss

* ---- preamp bias ----------------------------------------------------
Rbias    bias_top nb     {20k*res_scale}                         $ 10 to 24 uA over corners
Nbias    nb      nb      vss     vss  nmos_rvt  l=21n  nfin=4    $ mirror reference, 1/6 of a tail

* ---- first preamp ---------------------------------------------------
* The pair sets most of the offset, 43.8 mV / sqrt(5120) = 0.61 mV.
* Resistor loads carry no threshold mismatch.
Ntail1   t1      nb      vss     vss  nmos_rvt  l=21n  nfin=24   $ 60 to 150 uA, 0.12 V across it at 0.33 V in
Npa      s1n     inp     t1      vss  nmos_rvt  l=21n  nfin=5120 $ offset sigma 0.61 mV, weak inversion for gm/I
Npb      s1p     inn     t1      vss  nmos_rvt  l=21n  nfin=5120 $ same as Npa
Rl1n     vdd     s1n     {4k*res_scale}                          $ 0.16 to 0.2 V drop, gain 4.2 to 7, pair out of triode at 0.55 V in
Rl1p     vdd     s1p     {4k*res_scale}                          $ same as Rl1n

* ---- second preamp --------------------------------------------------
Ntail2   t2      nb      vss     vss  nmos_rvt  l=21n  nfin=24   $ as Ntail1
Nqa      s2p     s1n     t2      vss  nmos_rvt  l=21n  nfin=2048 $ 0.22 mV at the input after the first gain
Nqb      s2n     s1p     t2      vss  nmos_rvt  l=21n  nfin=2048 $ same as Nqa
Rl2p     vdd     s2p     {4k*res_scale}                          $ as Rl1n
Rl2n     vdd     s2n     {4k*res_scale}                          $ same as Rl2p
Cs2p     s2p     vss     {50f*cap_scale}                         $ holds the StrongARM kickback off the first preamp
Cs2n     s2n     vss     {50f*cap_scale}                         $ same as Cs2p

* ---- Miller cancellation --------------------------------------------
* Each dummy ties drain and source to the output that moves with its
* gate, so its overlap charge cancels the pair's gate to drain charge.
* Without them, 8 ns after a 20 mV input step the trip point at ss_cold
* still sat 0.7 mV off.
Nna      s1p     inp     s1p     vss  nmos_rvt  l=21n  nfin=3072 $ input pole 110 to 500 MHz at ss_cold, larger sizes peak
Nnb      s1n     inn     s1n     vss  nmos_rvt  l=21n  nfin=3072 $ same as Nna
Nnc      s2n     s1n     s2n     vss  nmos_rvt  l=21n  nfin=1024 $ preamp chain 64 to 180 MHz at ss_cold, no peaking
Nnd      s2p     s1p     s2p     vss  nmos_rvt  l=21n  nfin=1024 $ same as Nnc

* ---- StrongARM -------------------------------------------------------
Ntail    tail    ck      vss     vss  nmos_rvt  l=21n  nfin=8    $ slow integration builds gain ahead of the latch, which dominated at 64 fins
Ninp     xp      s2p     tail    vss  nmos_rvt  l=21n  nfin=256  $ 2.7 mV sigma, 1/19 of it at the input
Ninn     xn      s2n     tail    vss  nmos_rvt  l=21n  nfin=256  $ same as Ninp
Nlnp     om      op      xp      vss  nmos_rvt  l=21n  nfin=256  $ under 0.1 mV at the input
Nlnn     op      om      xn      vss  nmos_rvt  l=21n  nfin=256  $ same as Nlnp
Nlpp     om      op      vdd     vdd  pmos_rvt  l=21n  nfin=256  $ under 0.1 mV at the input, halves Nlnp's share too
Nlpn     op      om      vdd     vdd  pmos_rvt  l=21n  nfin=256  $ same as Nlpp

* ---- precharge ------------------------------------------------------
Nrom     om      ck      vdd     vdd  pmos_rvt  l=21n  nfin=16   $ resets the latch in well under 1 ns
Nrop     op      ck      vdd     vdd  pmos_rvt  l=21n  nfin=16   $ same as Nrom
Nrxp     xp      ck      vdd     vdd  pmos_rvt  l=21n  nfin=16   $ clears the last decision from xp and xn
Nrxn     xn      ck      vdd     vdd  pmos_rvt  l=21n  nfin=16   $ same as Nrxp

* ---- output buffers -------------------------------------------------
* Equal buffers keep the SR latch's state off om and op. The NAND
* latch first placed on om and op gave 3 mV of hysteresis. Their
* pull-downs end in the en devices of the power-down section.
Nbmp     sp      om      vdd     vdd  pmos_rvt  l=21n  nfin=2    $ small load on om
Nbmn     sp      om      spx     vss  nmos_rvt  l=21n  nfin=2    $ small load on om
Nbpp     sn      op      vdd     vdd  pmos_rvt  l=21n  nfin=2    $ same as Nbmp
Nbpn     sn      op      snx     vss  nmos_rvt  l=21n  nfin=2    $ same as Nbmn

* ---- SR latch, NOR ---------------------------------------------------
Nqp1     qs      sn      vdd     vdd  pmos_rvt  l=21n  nfin=4    $ 2x for the PMOS stack
Nqp2     q       qb      qs      vdd  pmos_rvt  l=21n  nfin=4    $ 2x for the PMOS stack
Nqn1     q       sn      vss     vss  nmos_rvt  l=21n  nfin=2    $ drives the zcal synchroniser
Nqn2     q       qb      vss     vss  nmos_rvt  l=21n  nfin=2    $ as Nqn1
Nbp1     qbs     sp      vdd     vdd  pmos_rvt  l=21n  nfin=4    $ mirror of the q gate
Nbp2     qb      q       qbs     vdd  pmos_rvt  l=21n  nfin=4    $ mirror of the q gate
Nbn1     qb      sp      vss     vss  nmos_rvt  l=21n  nfin=2    $ mirror of the q gate
Nbn2     qb      q       vss     vss  nmos_rvt  l=21n  nfin=2    $ mirror of the q gate

* ---- power-down -----------------------------------------------------
* New devices come after the old ones, so a mismatch seed draws the
* same offsets on the old devices as before.
Nenbp    enb     en      vdd     vdd  pmos_rvt  l=21n  nfin=2    $ 53 fins of gate, no timing
Nenbn    enb     en      vss     vss  nmos_rvt  l=21n  nfin=2    $ same as Nenbp
Nbiasp   bias_top enb    vdd     vdd  pmos_rvt  l=21n  nfin=64   $ 0.1 to 0.2 kohm, 1 % of Rbias
Nbiasn   nb      enb     vss     vss  nmos_rvt  l=21n  nfin=1    $ holds the tails off, leaks 1 nA when on

* clock gate, ck = clk and en
* A pass gate, so ck follows clk with no gate delay. A NAND and inverter
* here added 13 to 17 ps to the decision, and with them a trip run at
* ss_hot stopped on a time step too small, undecided within 20 uV of the
* trip point.
Ncgn     ck      en      clk     vss  nmos_rvt  l=21n  nfin=16   $ 0.3 to 0.5 kohm into 72 fins of clock gate
Ncgp     ck      enb     clk     vdd  pmos_rvt  l=21n  nfin=16   $ same as Ncgn
Ncgo     ck      enb     vss     vss  nmos_rvt  l=21n  nfin=1    $ holds ck low when off

* Output buffers as NAND gates: en low pulls sn high, which sets q low.
* The om side carries the same devices tied on and off.
Nbpe     snx     en      vss     vss  nmos_rvt  l=21n  nfin=2    $ as Nbpn, sn falls only in precharge
Nbpq     sn      en      vdd     vdd  pmos_rvt  l=21n  nfin=1    $ parks sn, least load
Nbme     spx     vdd     vss     vss  nmos_rvt  l=21n  nfin=2    $ same as Nbpe, always on
Nbmq     sp      vdd     vdd     vdd  pmos_rvt  l=21n  nfin=1    $ same as Nbpq, always off

* ---- wire load ------------------------------------------------------
Cw1      nb      vss     {0.15f*wire_scale}
Cw2      t1      vss     {0.15f*wire_scale}
Cw3      s1n     vss     {0.15f*wire_scale}
Cw4      s1p     vss     {0.15f*wire_scale}
Cw5      t2      vss     {0.15f*wire_scale}
Cw6      s2p     vss     {0.15f*wire_scale}
Cw7      s2n     vss     {0.15f*wire_scale}
Cw8      tail    vss     {0.15f*wire_scale}
Cw9      xp      vss     {0.15f*wire_scale}
Cw10     xn      vss     {0.15f*wire_scale}
Cw11     om      vss     {0.15f*wire_scale}
Cw12     op      vss     {0.15f*wire_scale}
Cw13     sp      vss     {0.15f*wire_scale}
Cw14     sn      vss     {0.15f*wire_scale}
Cw15     qs      vss     {0.15f*wire_scale}
Cw16     qbs     vss     {0.15f*wire_scale}
Cw17     q       vss     {0.15f*wire_scale}
Cw18     qb      vss     {0.15f*wire_scale}
Cw19     enb     vss     {0.15f*wire_scale}
Cw20     bias_top vss    {0.15f*wire_scale}
Cw21     ck      vss     {0.15f*wire_scale}
Cw22     snx     vss     {0.15f*wire_scale}
Cw23     spx     vss     {0.15f*wire_scale}

* ---- operating point start ------------------------------------------
* Started from zero, Newton never converged on its own and every
* operating point went through gmin stepping, with or without the Miller
* dummies. The dummies sit at Vds = 0 and are off at that start, so their
* internal source and drain nodes are where ngspice found the matrix
* singular. These are the precharge levels at tt with en high, for both
* common modes. t1 follows the input common mode and is left free.
.nodeset v(nb)={0.56*vdd}    v(bias_top)={vdd} v(enb)=0       v(ck)=0
.nodeset v(s1n)={0.75*vdd}   v(s1p)={0.75*vdd} v(t2)={0.45*vdd}
.nodeset v(s2n)={0.75*vdd}   v(s2p)={0.75*vdd} v(tail)={0.85*vdd}
.nodeset v(om)={vdd}         v(op)={vdd}       v(xp)={vdd}     v(xn)={vdd}
.nodeset v(sp)=0             v(sn)=0           v(spx)=0        v(snx)=0
.nodeset v(qs)={vdd}         v(qbs)={vdd}

.ends sa_comp
