# model: the logic bench stopped on stale typical parameters

In the sign-off run on commit c076e8e the logic bench exited at its first case: the model asked
for drv_shape_000 and model/params_tt.txt had no such line. The logic bench runs the model at
the typical parameters of that committed file, which measure.py had written before the
per-history supply shapes were added to the model (commit 445b924). The model and lane benches
measure their own parameters at every corner, so only the logic bench, and the planted logic
fault that depends on it, used the old file. The earlier sign-off runs of that model had stopped
at the Verilator builds before they reached the logic bench.

Fix: model/params_tt.txt is the tt measurement of that sign-off run (same design, bench/measure.py
unchanged), with its first line naming how to make it again. `python3 bench/logic.py` then
passed every case (failures 0, cal_fail raised in the case that cannot calibrate, no unknown
output in the reset test).
