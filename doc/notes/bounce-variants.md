# bounce: unjudged variants out of the sign-off

## 1. Change

The bounce bench ran five PRBS7 and idle-exit runs at ff_hot and ff_cold in the sign-off, all at
once, while the only row it feeds (supply_bounce) judges vdd_pp_mv with the model's ibal table.
That cost 3,059 CPU s at the two corners in the last sign-off and used five cores where the
sign-off counted one. The bench now runs the replica and the row's run alone, at most
measure.JOBS ngspice runs at a time, so the sign-off run is sequential. The other four runs
(ibal off, every group released at once, the idle exit in order and at once) moved to a
standalone mode for a make target, which prints every figure that the sign-off printed before.

The following table gives the two forms.

| Form     | Command                                                     | Runs                      |
|----------|-------------------------------------------------------------|---------------------------|
| sign-off | `python3 bench/bounce.py`                                   | replica, row              |
| bench    | `python3 bench/bounce.py --corner CORNER FOLDER`            | replica, row              |
| variants | `python3 bench/bounce.py --variants --corner CORNER FOLDER` | replica, row and variants |

Both standalone forms take `--table PATH`. The old `--all` flag is gone, and an option that the
bench does not know, or `--table` without a path, stops it with its usage. A missing or garbled
ibal table, header, netlist or package constant stops the bench before its first ngspice run.
The variants mode starts the idle exit in order first and the short exit at once last, to keep
both slots busy to the end.

## 2. Bench Mode at the Fast Corners

The bench form was run at ff_hot and ff_cold side by side, one ngspice run each (schematic,
`python3 bench/bounce.py --corner CORNER build/h_bounce/bench_CORNER`). The following table
compares it with the last sign-off.

| Corner  | vdd_pp_mv | Last sign-off | CPU s | Wall (m:s) |
|---------|-----------|---------------|-------|------------|
| ff_hot  | 17.52     | 17.52         | 428   | 7:45       |
| ff_cold | 17.33     | 17.33         | 426   | 7:44       |

The figure is unchanged, because the row's deck is the same. The two corners took 854 CPU s
against 3,059 CPU s in the last sign-off, so the bench saves about 2,200 CPU s a sign-off and
keeps to one core. The replica's two runs take about 1 CPU s of it at each corner, the row's
PRBS7 run the rest.

## 3. Variants at Every Corner

The variants mode was run at every corner, one corner after another with two ngspice runs at a
time (schematic, `python3 bench/bounce.py --variants --corner CORNER
build/h_bounce/variants_CORNER`). Every corner took ibal codes 0, 0, 1 and 2 from the table,
release codes 0 to 3 and a group gap of 4 cycles. The following table gives its figures (mVpp
unless stated).

| Figure                                   |      tt |  ss_hot | ss_cold |  ff_hot | ff_cold |
|------------------------------------------|---------|---------|---------|---------|---------|
| vdd_pp_mv, table at FFE code 8           |   13.70 |   11.17 |   12.63 |   17.52 |   17.33 |
| vdd_pp_off_mv, ibal off                  |   17.71 |   16.22 |   16.57 |   22.90 |   26.18 |
| vdd_pp_release0_mv, every group at once  |   15.90 |   14.07 |   15.31 |   19.30 |   21.39 |
| idle_exit_pp_mv, one group every 4 ns    |    7.75 |    6.98 |    6.64 |    9.10 |    8.74 |
| idle_exit_at_once_pp_mv                  |   11.00 |    8.73 |    9.09 |   15.78 |   15.72 |
| pcode from the replica                   |      52 |     110 |      90 |      22 |      13 |
| ncode from the replica                   |      46 |      89 |      77 |      22 |      15 |
| CPU s, row                               |     392 |     431 |     440 |     424 |     415 |
| CPU s, off                               |     398 |     447 |     428 |     404 |     396 |
| CPU s, release0                          |     383 |     411 |     402 |     402 |     419 |
| CPU s, exit                              |     275 |     290 |     307 |     301 |     280 |
| CPU s, exit_at_once                      |      55 |      58 |      56 |      55 |      57 |
| CPU s, all runs                          |   1,504 |   1,638 |   1,635 |   1,587 |   1,569 |

At ff_hot and ff_cold every figure equals that of the last sign-off to the second decimal (off
22.90 and 26.18, every group at once 19.30 and 21.39, idle exit 9.10 and 8.74, at once 15.78 and
15.72 mVpp). The bounce is largest at the fast corners in every variant, and the row's figure stays
below 18 mVpp at every corner. The five corners took 7,933 CPU s and 72 minutes
on a shared machine. Each corner costs three PRBS7 runs of about 400 CPU s, the idle exit in
order at about 290 CPU s and the exit at once at about 56 CPU s.

Nothing failed in these runs. The bench was not run through `signoff sim`. Its sign-off form
differs from the bench form only in taking the header, netlist and folder from signoff.

## 4. Tests

tests/test_bounce.py checks the run list of each mode, the codes that each variant changes, the
argument forms with ten garbled ones, and that a missing or garbled input fails before any run.
`python3 -m unittest tests.test_bounce` ran 52 tests, all passing.
