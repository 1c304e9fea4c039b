# ser84 bench printed no figures

The first full runs of bench/ser84_tb.sp at tt and ss_hot ended with empty clock-to-q, latency and
error figures. The setup sweep itself printed correctly. Every `run` in a control loop opens a new
plot, and a vector first made with `let` after a run lives only in that plot. The sums and results
made during the nominal run had gone by the time the report lines were reached. The fix was to
create every vector that must outlive a run before the first `run`, because `let` then updates that
vector in the const plot.

In the same runs bench/run_deck.sh reported "simulation errors" on a clean log, because its check for
lines that start with "error" also matches a figure named `errors`. The figure is now printed as
`bit_errors`. A run that stops early now counts all 88 bits as wrong, which was checked by running the
bench at ss_cold without its rshunt option (bit_errors = 88).

At ss_hot the bench gives a capture setup of 33.125 ps with no bit error of 88 (schematic), which
the flow's d8 constraint takes (doc/notes/flow-d8-setup-source.md).
