# predrv: release spread over 12.5 ps at ss_hot

With 14-fin and 28-fin release loads and the first-cut codes 0, 1, 2, 3, the release bench
(bench/release.py, schematic) gave a pad spread of 12.59 to 13.06 ps at ss_hot over both taps
and both directions, against the 12.5 ps limit. At ff_cold the same loads gave 8.57 to 9.32 ps
with the least gap 2.25 ps, so the step had room to shrink.

No other set of codes can help. Group 0 carries the most leg fins and is the slowest group on
its own (0.8 to 1.6 ps behind group 3 at code 0, at ss_hot and ff_cold), so two groups on one
code are never 1 ps apart and most come out of order. The only ordered set is 0, 1, 2, 3,
and the load sizes set the spread.

A sweep of every group at codes 0 to 3 (release bench with `--codes c,c,c,c`) at ss_hot and
ff_cold gave a code-1 step of 4.4 to 4.8 ps at ss_hot and 3.2 to 3.4 ps at ff_cold. The code-2
step (the 28-fin load alone) came out 2.05 to 2.11 times the code-1 step, so the middle gap was
the widest. The loads are now 12 and 23 fins, with the switches unchanged. The release bench
(`python3 bench/release.py --corner CORNER build/run/release/final/CORNER`, schematic) then
gives the spreads and gaps below.

| Corner  | Spread (ps), worst of taps and directions | Least gap (ps) | Widest gap (ps) |
|---------|-------------------------------------------|----------------|-----------------|
| tt      | 8.52                                      | 2.36           | 3.11            |
| ss_hot  | 10.42                                     | 3.07           | 3.65            |
| ss_cold | 9.85                                      | 2.87           | 3.46            |
| ff_hot  | 7.22                                      | 1.97           | 2.94            |
| ff_cold | 7.01                                      | 1.94           | 2.89            |

The least gap at ff_hot and ff_cold falls on the post tap between groups 2 and 3 on a rising
edge, because group 3's FFE pre-drivers rise early (0.9 ps ahead of group 2 at code 0). It
misses the 2 ps stretch row by up to 0.06 ps. A trial with 12 and 24 fins gave 1.92 ps there
and a 4.02 ps gap at ss_hot, over the other end of that row.

The release loads sit on the first stage of every pre-driver, so the change also reaches the
leg gate edges. The driver bench's transient section, run alone at the replica's codes
(build/run/release/edges, schematic), gives the edges below with the old and the new loads.
The pad edge gets faster because the groups are released over a shorter time.

| Figure                                  | tt, old    | tt, new    | ss_hot, old | ss_hot, new |
|-----------------------------------------|------------|------------|-------------|-------------|
| Largest gate skew within a group (ps)   | 1.01       | 0.97       | 0.79        | 0.72        |
| Largest rise against fall, any gate (%) | 8.5        | 8.8        | 11.2        | 10.7        |
| Gate 20 to 80 % edges (ps)              | 5.8 to 8.6 | 5.7 to 8.6 | 8.9 to 13.4 | 8.8 to 13.4 |
| Pad rise and fall, 20 to 80 % (ps)      | 12.6, 12.1 | 12.0, 11.4 | 14.5, 14.1  | 13.7, 13.4  |

These loads were later paired with PMOS loads and resized on the single-ended release bench
(doc/notes/predrv-release-single-ended.md).
