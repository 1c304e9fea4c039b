# tank_rn: pattern current taken from pattern 00

The first tank_rn built every bit's current from the steady current of pattern 00 and added the
pattern's edge charge as a pulse. bench/measure.py defines that charge as the difference from
pattern 00, so its own files came out right, but a parameter set whose means and charges were
written independently lost every pattern difference. The superposition test of
tests/test_model.py then saw 0 mV of bounce from a driver whose patterns drew 3 to 6 mA. Each
bit now draws its own pattern's mean, with the edge charge moved inside the bit, so the mean of
every bit is the measured one whatever the charge.
