# replica: tracking of the low trim bits at ff_cold

At the same code the driver is 1.4 % weaker than the replica on the PU side at ff_cold, against
0.2 to 0.4 % at the other corners, so the driver calibrates to 50.9 ohm (PU) and 50.6 ohm (PD)
against a 49.5 ohm target there. drv_side.sp puts trim bits 2, 1 and 0 (and the main legs'
share of bit 3) on single main legs, whose own resistors compress them, while the lumped
replica puts every trim fin behind one shared resistor. ff_cold calibrates near code 6, where
those bits carry the code. Still open: either the driver spreads the low bits over its legs in
proportion, or the replica sizes its low bits to the driver's effective weights. The figure is
inside the impedance row today; the cal bench will show it with mismatch.

With a resistor in every trim slot (note "cal: driver conductance steps against the code",
attempt 3, now the design) the replica is a quarter of a side slot for slot, and a
slot's conductance no longer depends on its leg. At ff_cold the replica's codes without mismatch
(pcode 13, ncode 15) then gave 49.58 ohm on the PU side and 49.32 ohm on the PD side in the cal
bench's code sweep, against the 49.5 ohm target (build/run/cs3a/tree, `signoff sim
signoff/gert.toml cal --corner ff_cold`, schematic).
