# measure: settled levels as operating points

The model's settled pad levels (v_trans and v_steady at FFE codes 0 to 8) came from one slowed
transient of 18 holds of 200 ps, 39 to 47 CPU s a corner. The de-emphasis bench showed that
these levels are DC levels and that the transient ones stopped up to 0.14 mV short of settled
(doc/notes/deemph-operating-points.md). bench/measure.py now solves the same 18 states as
operating points with the de-emphasis bench's deck (dm high, pad p high, every release switch
on), one run a state.

At tt (standalone, codes 51 and 47, build/prof/levels) the 18 operating points took 11.5 CPU s
against 39.4 s for the transient in the run of doc/notes/measure-own-results.md. Every level
lies 0.056 to 0.085 mV above the transient's, on the side of the settled value, and the
transition level is 349.612 mV at every code.

## The planted model fault went unseen

The first form took the de-emphasis bench's deck, which instantiates the two drv_side halves
with the wiring of driver.sp copied into the bench (rl.driver_sides). In the sign-off run on
commit b7f3f13 (clean clone, cores 2 to 7) fault_circuit_model, which feeds pad p's post legs
dp instead of dpb in driver.sp, was not caught: the model's levels came from the copy of the
wiring, not from driver.sp, so no item of model_eye_slow moved. measure.py now builds its own
operating-point deck around driver.sp (measure.driver_instance) and prefixes the de-emphasis
bench's nodesets with the driver's instance. At tt the 18 levels are the same to 0.1 uV
(11.6 CPU s). On a copy with the fault patched the steady levels follow the transition levels
(331.85 against 331.75 mV at code 1 and 247.60 against 245.84 mV at code 8), which is what the
fault must show the model. The de-emphasis and rl benches keep their copy of the wiring, so a
slip in driver.sp alone would not move their rows.
