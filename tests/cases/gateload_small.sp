* ---------------------------------------------------------------
* gateload_small.sp : known gate loads for tools/gateload.py
* ---------------------------------------------------------------
.subckt leaf a b y vdd vss size=3
Np1  y  a  vdd vdd pmos_rvt l=21n nfin=2
Nn1  y  a  vss vss nmos_rvt l=21n nfin={size}
Nn2  y  b  vss vss nmos_rvt l=21n nfin=1 m=2
.ends leaf

.subckt top a b y vdd vss
X1   a  b  y1 vdd vss leaf
X2   b  a  y  vdd vss leaf size=5
Nl   y1 y1 vss vss nmos_rvt l=21n nfin=4
.ends top

.subckt broken a vdd vss
X1   a  a  vdd vss leaf
.ends broken
