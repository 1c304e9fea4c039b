* ---------------------------------------------------------------
* decap.sp : on-die decoupling for the driver supply
* ---------------------------------------------------------------

.subckt decap vddd vss
Cdecap   vddd vss {10p*cap_scale}
.ends decap
