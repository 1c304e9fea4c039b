* stand-in top for the balancer parser: copies, a dummy load, driver and an ibal card
.subckt top dm dmb dp dn2 c00_0 c00_1 c00_2 c01_0 c01_1 c01_2 c10_0 c10_1 c10_2 c11_0 c11_1 c11_2
+ pcodeb0 ncode0 vddd vss
Xdrv    dm dp vddd vss driver
Xbsel0  dm  dm  vss vddd bm  vddd vss tapsel   $ copy of a leg's tapsel
Xbdrv0  bm  vddd vss gm  vddd vss predrv nmid=1 pmid=1
+ nout=1 pout=1
Xbsel3  dmb dmb vss vddd bmb vddd vss tapsel
Xbdrv3  bmb vddd vss gmb vddd vss predrv nmid=1 pmid=1 nout=1 pout=1
* Xold gm gp gn2 vddd vss ibal
Xibal   gm gp gn2 c00_0 c00_1 c00_2 c01_0 c01_1 c01_2 c10_0 c10_1 c10_2
+ c11_0 c11_1 c11_2 vddd vss ibal
.ends top
