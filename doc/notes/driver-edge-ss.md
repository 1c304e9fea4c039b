# Pad edge too slow at ss_hot

driver_tb at ss_hot gave rise_20_80_ps = 17.4 and fall_80_20_ps = 16.8 on the differential pad
voltage with all four groups switching, against 15 ps at most (14.5 and 13.8 ps at tt). Two
causes add up. The 240 fF pad behind 25 ohm is about 10 ps alone, and the four groups are
released over 11.1 ps at ss_hot, so the composite edge is stretched by the release order itself.
Not fixed yet. The candidates are a stronger main pre-driver output stage (24 fins now) and a
smaller release step at the slow corner, which the 4 ps minimum spread leaves little room for.
