# measure: the impedance sweep under KLU

The impedance sweep (both sides, 128 codes each) was run under KLU with the default solver as a
fallback, after a trial at tt gave the same impedances to 0.2 nV in 37 CPU s against 60
(commit f442fd6).

In the sign-off run on commit b7f3f13 (clean clone, cores 2 to 7) the cal bench's code sweep,
which uses the same function, printed a largest step of 1.109 mean steps at ff_cold against
1.008 to 1.020 at every corner before. Both sweeps were rerun at ff_cold on that run's header
and cells (build/prof/imp). Under KLU the pull-up sweep settled 55 uV away from the default
solver's point at code 66, more than five times the deck's vntol of 10 uV, so the pull-up's
largest step read 1.109 instead of 1.002. The pull-down sweep agreed to 0.2 nV. KLU took
62.4 CPU s and the default solver 50.8 s on the loaded machine, so KLU bought nothing there.

KLU was taken out of the sweep again (revert of f442fd6). The code_step row stayed met
(1.5 or less) with the false figure. The two CI runs on b7f3f13 still carry it at ff_cold.
