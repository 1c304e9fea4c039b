# predrv: FFE chains late and rise slower than fall (DR22)

At ss_hot the FFE pre-drivers rose in 20 to 35 ps against 16 to 18 ps for the main chains, so
the FFE leg gates of a group landed up to 7.8 ps away from the main gate, and every chain rose
30 to 32 % slower than it fell. The pad edge was 17.4 ps against the 15 ps budget. The small
FFE chains saw a lighter first-stage node than the main chain, and every last stage had equal
P and N fins although the PMOS is the weaker device.

The first stage now carries a balance load that tops its node up to the main chain's, so all
three chains of a group see the same first-stage edge, and the middle and last stages were
resized with more P than N fins. bench/driver_tb.sp at ss_hot now gives at most 1.1 ps between
the gates of a group, rise within 11 % of fall, and a 14.4 ps pad edge (14.0 ps falling). At tt
the figures are 0.8 ps, 8.6 % and 12.6 ps. The balance load is an inverter into its own node
rather than a bare MOS gate, because a gate with drain, source and body on one rail left the
operating point singular.

The resized stages raise the pre-driver current: on the 1010 pattern in driver_tb, vddd ripple
rose from 12.2 to 15.9 mVpp at tt and idd by about 0.47 mA. driver_tb's rshunt went from 1e9 to
1e8, because with the new sizes the code-8 de-emphasis operating point failed at tt and the deck
printed a stale figure; at 1e8 it converges at all five corners, ff_cold included.
