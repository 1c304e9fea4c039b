* stand-in leaf netlist: ibal with trim ports, tapsel and predrv
.subckt ibal dm dmb dp dpb dn2 c00_0 c00_1 c00_2 c01_0 c01_1 c01_2 c10_0 c10_1 c10_2
+ c11_0 c11_1 c11_2 pcodeb0 ncode0 vddd vss
R1 vddd vss 1k
.ends ibal
.subckt tapsel main post sel selb y vddd vss
R1 main y 1k
.ends tapsel
.subckt predrv in rel0 rel1 out vddd vss nmid=6 pmid=6
R1 in out 1k
.ends predrv
