# bounce: the model's ibal code for FFE code 8 raises the bounce on transistors

The model's table (model/ibal_table.txt, written at 08:36) holds 0, 3, 0 and 0 for FFE code 8
(patterns 00, 01, 10, 11), chosen as never worse than ibal off on the model. On transistors it
is worse than off. The following table gives the figures (schematic).

| Corner  | Model code 0, 3, 0, 0 (mVpp) | ibal off (mVpp) | Code 0, 1, 0, 2 (mVpp) | Source |
|---------|------------------------------|-----------------|------------------------|--------|
| ff_cold | 24.69                        | 21.47           | 15.88                  | bounce bench |
| ff_cold | 23.59                        | 20.69           | 15.93                  | superposition |
| ff_hot  | 26.00                        | 21.69           | 15.77                  | bounce bench |
| ff_hot  | 25.32                        | 21.12           | 15.55                  | superposition |
| tt      | 18.61                        | not run         | 15.27                  | bounce bench |

Superposition sums the runs with one pattern at code 7 and the rest off (build/run/bounce/sweep.py,
before the dummy copies on dmb and dpb were added). The bench rows with the
model's table are `signoff sim signoff/gert.toml bounce --corner ff_cold` (and ff_hot), and
`python3 bench/bounce.py --corner tt` at tt. The rows with 0, 1, 0, 2 are
`python3 bench/bounce.py --corner CORNER FOLDER --table build/run/bounce/table/ibal_table.txt`.

Cause, as far as it was run: the driver's vddd current per pattern depends on where the bit
window sits. At ff_cold, taken over a UI that starts at the data edge, the driver and copies draw
5.68, 4.96, 6.53 and 6.08 mA in patterns 00, 01, 10 and 11, and taken 60 to 70 ps later, where
the balance units switch, they draw 6.09, 6.12, 5.46 and 5.64 mA (build/run/bounce/align.py).
The pre-driver charge comes about 60 ps ahead of the DC change at the pad, so one current a
pattern cannot stand for both. The model's off bounce (30.7 mVpp at its worst corner) is also
well above the 21.5 mVpp of the transistors.

Fix: not in this block. The model's per-pattern current must be taken in the window where the
balance units conduct, or its choice checked against the transistor superposition above. Until
then the FFE code 8 entry 0, 1, 0, 2 is the one found on transistors.
