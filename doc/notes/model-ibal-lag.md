# tank_rn: ibal table entry for FFE code 8 worse than off on transistors

The model chose 0, 3, 0, 0 (patterns 00, 01, 10, 11) for FFE code 8. On the model it lowers the
bounce at every corner, at ff_cold from 17.64 to 16.27 mVpp. On transistors the bounce bench
measured 24.69 mVpp with it against 21.47 mVpp with ibal off at ff_cold, and 15.88 mVpp with
0, 1, 0, 2 (schematic, doc/notes/bounce-model-table.md). The model rates 0, 1, 0, 2 at 35.67 mVpp
there, the opposite order.

Cause, as far as it was run: not the shape of the current within a bit. Driving the same tank
with each pattern's mean current waveform on a 256-point grid instead of its bit mean moves the
ibal-off bounce at ff_cold to 20.00 mVpp, closer to the transistors, but still gives 12.07 mVpp
for 0, 3, 0, 0 and 29.12 mVpp for 0, 1, 0, 2 (build/run/model/shape_check.py on the supply runs
of build/run/model/choose_ibal). The likely cause is the ibal measurement itself: it sets every
pattern to the same code at once, so current that a pattern's sink draws after its own bit is
booked to whatever pattern follows. The balance units conduct about 60 to 70 ps after the data
edge, so a good part of their charge falls past the bit window that starts 31 ps after it.

Fix: four changes, each with its own note.

- The balance units are measured by pattern, two patterns on at code 7 in a segment and the
  rest off, and each pattern's current is split into its own bit and the next by least squares.
  tank_rn carries the next-bit share into the following bit at the code of the bit that drew it.
- The driver's current is measured and kept by the last three transitions, not two
  (measure-supply-history).
- The driver, its copies and ibal run in one supply deck on shared data nets, so the units
  switch as late as in gert_tx (measure-supply-loading).
- tank_rn adds the driver's conductance on vddd (model-tank-conductance).

Every current is now a 32-point shape over the bit. With the parameter files of
build/run/model2/choose_ibal/measure, the model ranks the entries as the transistor
superposition does at ff_cold and ff_hot. The following table gives both at FFE code 8, in mVpp.

| Entry (00, 01, 10, 11) | ff_cold model | ff_cold schematic | ff_hot model | ff_hot schematic |
|------------------------|---------------|-------------------|--------------|------------------|
| ibal off               | 23.73         | 20.69             | 24.36        | 21.12            |
| 0, 3, 0, 0             | 27.60         | 23.59             | 29.93        | 25.32            |
| 0, 1, 0, 2             | 22.82         | 15.93             | 20.91        | 15.55            |
| 0, 1, 0, 1 (chosen)    | 20.49         | 16.18             | 19.67        | 16.83            |

The schematic column is the superposition of build/run/bounce/sweep_CORNER, made before the
dummy copies on dmb and dpb were added. The model's margin of 0, 1, 0, 2 below ibal off is still
far smaller than the transistors' (0.9 against 4.8 mV at ff_cold).

tools/choose_ibal.py then chose 0, 1, 0, 1 for FFE code 8 (model/ibal_table.txt). Its
worst-corner model bounce is 20.49 mVpp against 24.36 mVpp with ibal off.

On transistors, `python3 bench/bounce.py --corner ff_cold build/run/model2/bounce_ff_cold`
with that table gave 16.66 mVpp against 21.47 mVpp with ibal off (schematic), and 16.55 mVpp
with the table and every release code 0.
