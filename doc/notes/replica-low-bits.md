# replica: tracking of the low trim bits at ff_cold

At the same code the driver is 1.4 % weaker than the replica on the PU side at ff_cold, against
0.2 to 0.4 % at the other corners, so the driver calibrates to 50.9 ohm (PU) and 50.6 ohm (PD)
against a 49.5 ohm target there. drv_side.sp puts trim bits 2, 1 and 0 (and the main legs'
share of bit 3) on single main legs, whose own resistors compress them, while the lumped
replica puts every trim fin behind one shared resistor. ff_cold calibrates near code 6, where
those bits carry the code. Still open: either the driver spreads the low bits over its legs in
proportion, or the replica sizes its low bits to the driver's effective weights. The figure is
inside the impedance row today; the cal bench will show it with mismatch.
