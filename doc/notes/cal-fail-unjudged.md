# cal: a failed calibration passed every row (DR26)

A part whose calibration failed was failed by no row. The cal bench printed cal_fail_count, but
no row judged it. rep_code_margin was taken over the seeds that passed, so a failed seed dropped
out of it. A failed part drives the default codes, and the old defaults (pcode 37, ncode 40) give
54.95 and 52.17 ohm at tt (schematic, the cal bench's impedance sweep at ncode 46 and pcode 52,
build/run/cal_tt on 672da46), inside the 45 to 55 ohm of the impedance row. A seed that fell back
to them would have passed. The sequencer also kept cal_fail set after a later good calibration
until por_n, so that the good codes were never loaded.

## 1. Fix

- The own row cal_fail_count (cal.cal_fail_count, at most 0, every corner) fails any seed whose
  search raised cal_fail.
- rep_code_margin counts a failed seed as -1 (FAILED_MARGIN in bench/cal.py), one code beyond an
  end of the range, so it fails the code_margin row and reads apart from a real code at 0 or 127.
  A cal_fail other than 0 or 1, or a missing one, stops the bench.
- The default codes are now 52 and 46, the replica's balance codes at tt. The cal bench's sweep
  gives 50.12 ohm at pcode 52 and 50.13 ohm at ncode 46 there (same run). Its 16 seeds found
  pcode 50 to 53 (median 52) and ncode 46 to 48 (median 46.5). The logic on the model finds
  48/48 at tt with the comparator at +3 mV and 56/45 at -3 mV (datasheet, section 4), centred on
  the same codes, so 48/48 was not taken as the default.
- seq clears cal_fail, the failure state and the cause when both searches of a calibration
  succeed, before the code load, so the found codes reach the driver.

## 2. Runs

The cal bench (schematic) after the fix, `signoff sim signoff/gert.toml cal --corner CORNER -j 1`
on 672da46, with every row met at each corner, is summarised in the following table.

| Figure | tt | ss_hot | ff_cold |
|--------|----|--------|---------|
| z_ohm, least to greatest | 49.427 to 50.741 | 50.044 to 51.399 | 48.922 to 50.056 |
| cal_fail_count | 0 | 0 | 0 |
| rep_code_margin | 46 | 16 | 12 |
| Run folder | build/run/cal_tt | build/run/cal_ss_hot | build/run/cal_ff_cold |

A run of the cal bench at tt on the tree before the new defaults (f3d325d, build/run/cal_tt_base)
gave the same figures except for seed 1657. That seed's pull-up margin at pcode 53 is 0.0 uV, a
tie inside the trip bracket, so its codes come from the closed loop. The loop found 52/45 with
the old defaults and 53/46 with the new ones, which also are the per-seed form's codes. The two
closed-loop decks differ only in the codes that the replica holds before the first probe and, for
ncode, beside the pull-up search, and at a tie that is enough to turn the decision. Both results
lie within 0.5 ohm of 50 ohm.

The logic bench (model, typical parameters, build/run/logic_dr26) passes its new case
failed_then_good_calibration: the part flags with the pull-up target beyond the range and
drives 52/46, and after a restart with the target in range cal_fail is clear and 48/48 are
loaded, on the bench's own crossings (48.58 and 47.59). With the sequencer of f3d325d the case
fails (build/run/logic_oldseq), with cal_fail still 1 and the defaults kept.
