* ---------------------------------------------------------------
* pad.sp : pad and ESD capacitance
* ---------------------------------------------------------------

.subckt pad p vss
Cpad     p vss {200f*cap_scale}
.ends pad
