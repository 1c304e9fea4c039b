# release: worst spread picked against limits in the wrong unit

The first release bench run at tt printed spread_ps = 10.08, the smallest of its four spreads
(main and post tap, rising and falling), while the largest was 10.62 ps. The spreads were in
seconds and the 4 to 12.5 ps limits in picoseconds, so every margin came out near -4 and the
pick was arbitrary. The unit test that gives the high spread on one tap and direction in turn
failed on it. The spreads and gaps are now converted to picoseconds before the pick. A rerun
at tt after the fix printed 10.61 ps (`python3 bench/release.py --corner tt`, schematic,
first-cut release loads). That rerun also moved the time step from 0.5 to 1 ps, which changed
the four spreads by less than 0.02 ps.
