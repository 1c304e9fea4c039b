* whole fins, literal and by parameter
.subckt cell a y vdd vss size=3
Nn1 y a vss vss nmos_rvt l=21n nfin=2
Np1 y a vdd vdd pmos_rvt l=21n nfin={size} m=2
.ends
.subckt top a y vdd vss
X1 a y vdd vss cell size=5
.ends
