* a fractional parameter default
.subckt cell a y vdd vss size=1.5
Nn1 y a vss vss nmos_rvt l=21n nfin={size}
.ends
