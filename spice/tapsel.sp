* ---------------------------------------------------------------
* tapsel.sp : main or post data for one FFE pre-driver
* ---------------------------------------------------------------
* sel and selb are static. The main legs use the same cell with sel
* tied low so that both taps see the same delay.

.subckt tapsel main post sel selb y vddd vss
Nnmain   y selb main vss  nmos_rvt l=21n nfin=2   $ 2 fins: 2 ps into the pre-driver input at ss
Npmain   y sel  main vddd pmos_rvt l=21n nfin=2   $ matches the nmos half
Nnpost   y sel  post vss  nmos_rvt l=21n nfin=2   $ same as the main gate for equal delay
Nppost   y selb post vddd pmos_rvt l=21n nfin=2   $ same as the main gate for equal delay

Cw1      y vss {0.15f*wire_scale}
.ends tapsel
