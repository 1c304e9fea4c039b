# cal: driver conductance steps against the code

The cal bench sweeps every pcode and ncode on the driver without mismatch (measure_impedance)
and compares the conductance steps. At tt both sweeps are monotonic, but the largest step is
2.97 mean steps (rep_step_ratio), against the 1.5 that the plan asks of the replica sweep.

Most of that is the leg resistor, which compresses the steps toward high codes: a step near code
0 is about 2.3 mean steps and one near code 120 about 0.35. The bench therefore also prints the
largest step over the local slope of a cubic fit (rep_step_local_ratio), which was 1.73 at tt.
The largest step on both sides is the carry from code 15 to 16 (2.96 mean steps on the PU side,
2.51 on the PD side, against 2.0 to 2.3 for the low steps near it), where bit 4, spread over every
leg, replaces bits 3 to 0, which sit on single main legs (see the note on the replica's low
bits). The driver's trim allocation is not this bench's to change, so the finding goes to its
owner.
