* no nfin, an expression, and m of zero
.subckt cell a y vdd vss size=2
Nn1 y a vss vss nmos_rvt l=21n
Nn2 y a vss vss nmos_rvt l=21n nfin={size*1.5}
Np1 y a vdd vdd pmos_rvt l=21n nfin=2 m=0
.ends
