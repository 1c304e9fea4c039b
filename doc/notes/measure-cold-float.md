# measure: driver sweep at the cold corners

The driver's impedance sweep ended in "timestep too small" at xsidep.g0main_in at ff_cold and
ss_cold. A trim slot whose enable and data devices are both off leaves its middle node held only
by leakage, which is too little at the cold corners. The bench now hangs 1 Gohm shunts on those
slot nodes alone, by their flattened names, sets nodesets at the pre-driver nodes and tightens
vntol and abstol, and the sweep converges at all five corners. A global rshunt of 1e9 fixed
ss_cold but broke tt and ff_cold, so it is not used.
