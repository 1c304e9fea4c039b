* stand-in top for the balancer parser: driver and an ibal card on the mux outputs
.subckt top dm dmb dp dpb dn2 dn2b c00_0 c00_1 c00_2 c01_0 c01_1 c01_2 c10_0 c10_1 c10_2
+ c11_0 c11_1 c11_2 pcodeb0 ncode0 vddd vss
Xdrv    dm dp vddd vss driver
* Xold gm gp gn2 vddd vss ibal
Xibal   dm dmb dp dpb dn2 c00_0 c00_1 c00_2 c01_0 c01_1 c01_2 c10_0 c10_1 c10_2
+ c11_0 c11_1 c11_2 vddd vss ibal   $ balancer
.ends top
