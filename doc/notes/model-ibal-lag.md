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

Fix, not yet made: measure ibal with one pattern at code 7 and the others off (its units are
linear to 0.1 %), split each pattern's current into the share in its own bit and in the next by
least squares over the de Bruijn bits, and let tank_rn carry that share into the next bit.
Until then the code 8 entry found on transistors is the better one.
