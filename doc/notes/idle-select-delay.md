# idle: a tapsel ahead of each group slows the data path

Idle holds every leg on, groups 0 and 2 pulling up and groups 1 and 3 pulling down, so both pads
sit at the common mode, and seq releases the groups from idle one at a time. The first attempt put
one tapsel per group, side and tap ahead of drv_side's per-group inputs (16 in all), its post
input tied to the group's idle level and its select driven by static idle lines.

With the selects held in mission the pad edge and the pad delay became much worse. The
following table gives the driver alone (schematic, bench/measure.py's transient deck with its
two-inverter data buffers, FFE code 0, release codes 0 to 3, replica balance codes).

| Corner | Select  | Pad edge 20-80 % (ps) | Data to pad (ps) | Group 3 after group 0 (ps) |
|--------|---------|-----------------------|------------------|----------------------------|
| tt     | none    | 12.09                 | 91.1             | 14.56                      |
| tt     | tapsel  | 16.14                 | 106.4            | 16.26                      |
| ss_hot | none    | 16.65                 | 117.1            | 18.28                      |
| ss_hot | tapsel  | 24.17                 | 137.7            | 20.62                      |

Cause: the select's 2-fin transmission gate sits in series with the data and drives the three
tapsels and pre-driver inputs of its group, about 1.5 fF, so the pre-driver input edge slows and
the pre-driver does not restore it.

Fix: none in this cut. The idle selects were left out of driver.sp, so the driver still has no
idle state and the bounce bench prints no idle-exit figure. A select that does not cost the pad
edge needs a restoring gate, for example an AOI22 leaf per group and side, y = not(db and active
or level_b and idle), fed from the complement data so that it is non-inverting and alike for every
group, and sized like mux41's output stage. That is a new leaf cell and was not built.

Shown by build/run/bounce/idle/timing.py (driver_before.sp against driver_idle_tied.sp) at tt
and ss_hot.
