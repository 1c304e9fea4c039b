# cal: driver operating point fell to source stepping

Each seed of the cal bench solves the whole driver twice at its found codes (pad p high and
low). In the run at tt on commit db41144 those two decks took about as long as the search
itself, and their logs show why: the operating point met a singular matrix on the pre-drivers'
release-load nodes (c0, c1) and on leg slots, dynamic and true gmin stepping failed, and source
stepping then found the point after 20 to 22 CPU s.

Fix: `.option rshunt=1e8` in the driver deck. The same deck (seed 1101, tt, pad p high) then took
4.9 CPU s, and the pads moved 34 uV and 16 uV, about 0.01 ohm of the 50 ohm figure. A shunt of
1e9 ohm did not help (20.1 s), and 1e7 ohm moved pad p by 0.34 mV.

The rshunt has since gone. With a resistor in every trim slot, cal's driver deck takes
rl.nodesets, which sets every pre-driver node, both pads, the leg node and every slot node at
its static level, and each deck then solves its operating point directly with KLU in about 0.44
CPU s (doc/notes/cal-code-steps.md, section 3.3).
