* a fractional value passed to a whole default
.subckt cell a y vdd vss size=2
Nn1 y a vss vss nmos_rvt l=21n
+ nfin={size}
.ends
.subckt top a y vdd vss
X1 a y vdd vss cell size=0.5
.ends
