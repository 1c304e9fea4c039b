* a fractional literal
.subckt cell a y vdd vss
Nn1 y a vss vss nmos_rvt l=21n nfin=2.5
.ends
