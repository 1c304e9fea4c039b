# mux41_tb: mismatch count of zero on a failed run

When the transient failed at ss_hot, the first version of bench/mux41_tb.sp still printed
mismatch counts of 0, because it counted mismatches and every comparison on a missing vector
evaluated as false. The bench now counts matches and prints the number of compared bits less
the matches, so a sample that cannot be taken counts as a mismatch. Every measured time is
preset to -1 s before its meas, because a failed meas keeps its old value, and any such value
sets all margins to -1000 ps.
