# Lane eye nearly closed at FFE code 4

The first lane run at tt used FFE code 4 (4 dB) with untuned impedance codes (pcode and ncode 64).
It compared 254 bits with no error, but the eye was 25.7 mVppd high and 0.196 UI wide, and the
same run with every wire load doubled made 5 errors.

A least-squares fit of the far-end samples against the sent bits gave a main cursor of 110 mV, a
pre-cursor of 16 mV and post-cursors of 24, 20, 15, 9 and 6 mV. The 14 dB channel leaves a long
tail that one post tap at 4 dB cannot pull down. Undoing the code-4 tap from those cursors and
applying the other codes predicted a worst-case opening of 17 mV at code 4, 61 mV at code 6 and
95 mV at code 8, before timing effects.

The first-cut FFE code is therefore 8, with the typical-corner impedance codes of the driver
bench (pcode 37, ncode 40). The model will choose the code later.
