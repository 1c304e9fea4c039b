# bounce: the first-cut balancer doubled the supply bounce

The first lane measured 44.4 mVpp on vddd at ff_cold with FFE code 8 and the first-cut ibal
codes 3, 0, 4 and 1, and 44.0 mVpp with all groups released at once (design review finding
DR23). It was read as the tank driven by the driver's own pattern current.

The bounce bench puts the driver, the balancer with its copies, the pads and a 100 ohm
differential load on the package tank. With the first-cut ibal block, its copies and codes
swapped back in, it gives 45.8 mVpp at ff_cold, within 1.4 mV of the lane. With the rebuilt ibal
and every ibal code at 0 it gives 20.7 mVpp.

Cause: the first-cut codes added 1.5 to 2 mA on patterns 00 and 10, sized from the DC term
alone, while the pad and pre-driver charge on transition bits already offsets most of that term.
The balancer was the larger part of the bounce, not the driver.

Fix: ibal rebuilt from trimmed leg units (note ibal-tracking), and its code chosen on the bounce
itself. Runs with one pattern at code 7 and the rest off, summed by superposition, give the best
common code for FFE code 8 at ff_cold and ff_hot as 0, 1, 0 and 2 (patterns 00, 01, 10, 11).
The bounce bench then measured 15.9 mVpp at ff_cold with that code and 21.5 mVpp with ibal off
(the off figure includes the dummy copies on dmb and dpb, added after the sweep). Finer codes
do not help: quarter-unit steps would reach only 14.4 mVpp at ff_cold, and moving the
balancer's current 10 to 40 ps earlier or later changes the best figure by less than 1 mV.

Shown by build/run/bounce/firstcut.py, sweep.py, optimize.py and shift.py at ff_cold and ff_hot,
and by bench/bounce.py at ff_cold (schematic).
