# drv_rn: impedance assertion at power-up

The model asserts that the driver impedance lies inside the range of the channel step tables.
Verilator holds every code at 0 until the first clock edge, and at code 0 the driver is 76 ohm
at tt, so the assertion stopped every run at time zero. The check now runs only while a group
drives, and allows one table step of extrapolation each way (30 to 70 ohm).
