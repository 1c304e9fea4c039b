# tank_rn: bounce too large without the load's conductance

With the driver's current taken by history and the balance units' current split into own and
next bit, the model still put the ibal-off bounce at FFE code 8 at 29.20 mVpp (ff_cold) and
29.40 mVpp (ff_hot), and pattern 10 alone at code 7 at 101.23 and 105.03 mVpp. The transistor
superposition of build/run/bounce/sweep_ff_cold and sweep_ff_hot gives 20.69, 21.12, 64.16 and
66.13 mVpp (schematic).

Cause: tank_rn drew a fixed current whatever vddd did. On transistors the driver's legs are
resistors and its pre-drivers charge to vddd, so the load current follows vddd and damps the
package resonance, as a conductance of about its mean current over vddd (8.4 mS at ff_cold).

Fix: tank_rn adds a conductance G on vddd, the driver's mean current at the FFE code over the
supply. It leaves the balance units out, so vddd stays linear in the ibal codes and
choose_ibal's superposition holds. Scaling every current by vddd, the balance units' too, was
tried first. It makes vddd depend on the product of current and voltage, so the ibal codes no
longer superpose exactly, and it was dropped.

The following table gives the model at FFE code 8, without and with G, against the transistor
superposition. The model figures use the parameter files of build/run/model2/choose_ibal/measure.

| Entry (00, 01, 10, 11) | ff_cold, no G | ff_cold, G | ff_cold, schematic | ff_hot, no G | ff_hot, G | ff_hot, schematic |
|------------------------|---------------|------------|--------------------|--------------|-----------|-------------------|
| ibal off               | 29.20         | 23.73      | 20.69              | 29.40        | 24.36     | 21.12             |
| 0, 3, 0, 0             | 31.98         | 27.60      | 23.59              | 33.85        | 29.93     | 25.32             |
| 0, 1, 0, 2             | 27.59         | 22.82      | 15.93              | 24.38        | 20.91     | 15.55             |
| 7, 0, 0, 0             | 72.76         | 60.48      | 57.48              | 81.85        | 67.18     | 64.30             |
| 0, 7, 0, 0             | 45.90         | 44.34      | 35.63              | 51.07        | 48.52     | 39.33             |
| 0, 0, 7, 0             | 101.23        | 76.83      | 64.16              | 105.03       | 78.53     | 66.13             |
| 0, 0, 0, 7             | 75.89         | 60.79      | 46.11              | 77.48        | 62.18     | 46.58             |

All figures are in mVpp. With G the model stays 5 to 32 % above the transistors, most for
patterns 01 and 11 alone. The remaining excess was not traced further. Still unmodelled are the
capacitance of the driver's own devices on vddd and any bias of the units' own and next shares.
