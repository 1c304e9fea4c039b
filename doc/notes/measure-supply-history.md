# measure: driver current depends on the transition two bits back

The model's ibal-off bounce at ff_cold was 30.7 mVpp against 21.5 mVpp on transistors, and its
ranking of ibal entries at FFE code 8 was the reverse of the transistors'. Even with each
pattern's current carried as its measured shape, the entry 0, 1, 0, 2 stayed above ibal off on
the model (21.97 against 18.87 mVpp) while the transistor superposition puts it well below
(15.93 against 20.69 mVpp).

Cause: the driver's current in a bit depends on the transition two bits back as well as on its
pattern, because the post tap's pre-drivers still charge a bit after their own edge. On the
bounce bench's ibal-off run at ff_cold (schematic, build/run/bounce/sweep_ff_cold), a steady bit
after a steady bit draws 5.73 mA when the bit before that was steady too and 6.08 mA after a
transition. The old de Bruijn sequence measured pattern 00 only after a transition, so the model
booked 6.12 mA to every steady bit.

Fix: each segment of the supply run now follows two steady bits with the transitions
0 1 0 1 1 1 0 0, so its eight measured bits hold every history of three transitions once. The
driver's current is kept as a 32-point shape a history and FFE code (drv_shape_HHH), and tank_rn
picks it by the bit's last three transitions. The model's bit means then fall within 0.14 mA of
the bounce bench's at every history at ff_cold (5.83 against 5.73 mA for 000, 6.34 against
6.20 mA for 101), from build/run/model2/driver_context.py on the supply runs of
build/run/model2/supply_ff_cold.
