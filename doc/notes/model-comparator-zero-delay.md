# comp_rn: zero decision time stopped the model

comp_rn puts each decision on its SR latch one measured decision time after the clock edge.
Under signoff the model bench's netlist holds no sa_comp, so bench/measure.py writes a decision
time of 0, and the first `signoff sim signoff/gert.toml model --corner tt` after the change
stopped with "%Error-ZERODLY ... #0 delay executed at runtime", because the model is built with
--no-sched-zero-delay. comp_rn now skips the delay when it is 0. The unit tests had used a
stand-in of 100 ps only.
