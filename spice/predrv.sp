* ---------------------------------------------------------------
* predrv.sp : leg pre-driver with switched release load
* ---------------------------------------------------------------
* The release load hangs on the first-stage node, which is the same in
* every pre-driver, so one code step gives the same delay on main and
* FFE pre-drivers. Each load is a MOS gate whose channel is switched to
* its rail, so the step tracks the drive and ignores cap_scale.
* An NMOS gate to vss loads x1 only above its threshold, which delayed
* x1's fall three times as much as its rise. Every NMOS load is therefore
* paired with a PMOS gate to vddd, which loads x1 only below vddd less
* its threshold, switched by the complement of the same release bit.
* The balance load tops x1 up to the main pre-driver's gate load, so the
* small FFE chains see the same first-stage edge as the main chain.
*
* Stage 1 is an AOI21, x1 = not(in and active or up), which parks the leg
* while active is low: pulling down when upb is high, pulling up when upb
* is low too (upb tied to active). The static devices sit at the rails at
* 8 to 12 times the data fins, so in mission the stage is close to the
* 2/3-fin inverter it replaces and the release step stays as it was.

.subckt predrv in rel0 rel1 out active upb vddd vss
+ nmid=6 pmid=6 nout=20 pout=20 nbalance=1 pbalance=1

* ---- stage 1 ------------------------------------------------------
Nn1      x1 in     n1   vss  nmos_rvt l=21n nfin=2    $ 2 fins: keeps the data input near 0.3 fF
Nact     n1 active vss  vss  nmos_rvt l=21n nfin=24   $ static, 12x: a 3/6-fin stack cut the release spread 0.7 ps
Np1      x1 in     p1   vddd pmos_rvt l=21n nfin=3    $ 3 fins: x1 rises about as fast as it falls
Nup      p1 up     vddd vddd pmos_rvt l=21n nfin=24   $ static, 8x
Npark    x1 active p1   vddd pmos_rvt l=21n nfin=1    $ parks x1 high, static
Nhold    x1 up     vss  vss  nmos_rvt l=21n nfin=1    $ parks x1 low, static

* ---- park direction -----------------------------------------------
Nupn     up upb    vss  vss  nmos_rvt l=21n nfin=1
Nupp     up upb    vddd vddd pmos_rvt l=21n nfin=1

* ---- release load -------------------------------------------------
* Code 2 steps 2.4 times as far as code 1 rather than twice, because
* group 1's chains land late against group 2's on falling pad edges. With
* code 2 at 1.9 times code 1 that middle gap came out 0.58 ps at ff_cold.
Ninv0n   rel0b rel0 vss  vss  nmos_rvt l=21n nfin=1   $ 1 fin: static, drives one switch gate
Ninv0p   rel0b rel0 vddd vddd pmos_rvt l=21n nfin=1   $ 1 fin: static, drives one switch gate
Ninv1n   rel1b rel1 vss  vss  nmos_rvt l=21n nfin=1   $ 1 fin: static, drives one switch gate
Ninv1p   rel1b rel1 vddd vddd pmos_rvt l=21n nfin=1   $ 1 fin: static, drives one switch gate

Nsw0     c0 rel0  vss  vss  nmos_rvt l=21n nfin=4     $ 2/3 of its load: low on-resistance, light when off
Ncap0    c0 x1    c0   vss  nmos_rvt l=21n nfin=6     $ 6 fins: with its PMOS pair, code 1 steps 3.4 to 3.6 ps at the gate (ss_hot)
Nsw0p    d0 rel0b vddd vddd pmos_rvt l=21n nfin=6     $ the NMOS switch at 1.5x for the weaker PMOS
Ncap0p   d0 x1    d0   vddd pmos_rvt l=21n nfin=6     $ equal to Ncap0: gate rise and fall steps within 10 %
Nsw1     c1 rel1  vss  vss  nmos_rvt l=21n nfin=8     $ about 2/3 of its load, as Nsw0
Ncap1    c1 x1    c1   vss  nmos_rvt l=21n nfin=13    $ 13 fins: code 2 at 2.4x the code-1 step (above)
Nsw1p    d1 rel1b vddd vddd pmos_rvt l=21n nfin=10    $ the NMOS switch at 1.25x for the weaker PMOS
Ncap1p   d1 x1    d1   vddd pmos_rvt l=21n nfin=13    $ equal to Ncap1, as Ncap0p

* ---- balance load -------------------------------------------------
* An inverter into its own node rather than a bare MOS gate, because
* a gate with drain, source and body on one rail leaves the operating
* point singular.
Nbn      dummy x1 vss  vss  nmos_rvt l=21n nfin={nbalance}  $ x1 load up to the main chain's
Nbp      dummy x1 vddd vddd pmos_rvt l=21n nfin={pbalance}  $ x1 load up to the main chain's

* ---- stage 2 ------------------------------------------------------
Nn2      x2 x1  vss  vss  nmos_rvt l=21n nfin={nmid}  $ light: x1 falls slower than it rises
Np2      x2 x1  vddd vddd pmos_rvt l=21n nfin={pmid}  $ heavy, so gate fall and rise delays match

* ---- stage 3 ------------------------------------------------------
Nn3      out x2 vss  vss  nmos_rvt l=21n nfin={nout}  $ sized to the leg gate load
Np3      out x2 vddd vddd pmos_rvt l=21n nfin={pout}  $ about 1.5x nout for equal gate edges

* ---- wire load ----------------------------------------------------
Cw1      x1    vss {0.15f*wire_scale}
Cw2      c0    vss {0.15f*wire_scale}
Cw3      c1    vss {0.15f*wire_scale}
Cw4      x2    vss {0.15f*wire_scale}
Cw5      out   vss {0.15f*wire_scale}
Cw6      dummy vss {0.15f*wire_scale}
Cw7      up    vss {0.15f*wire_scale}
Cw8      n1    vss {0.15f*wire_scale}
Cw9      p1    vss {0.15f*wire_scale}
Cw10     rel0b vss {0.15f*wire_scale}
Cw11     rel1b vss {0.15f*wire_scale}
Cw12     d0    vss {0.15f*wire_scale}
Cw13     d1    vss {0.15f*wire_scale}
.ends predrv
