# Operating points of the driver are slow or fail

With default options every driver_tb operating point took about 5 s, because ngspice fell into
dynamic gmin stepping after singular matrix warnings on the internal nodes of the switched
release-load devices. It converged on all 128 codes at tt that way. Forcing source stepping
(`.option gminsteps=0`) cut a point to about 1 s, but it failed on FFE states at tt (FFE code 8)
and on the code sweep at ff_cold, and spice3 gmin stepping (`gminsteps=10`) failed as well. A
1 Gohm rshunt made source stepping converge on some FFE states but not all. The bench now keeps
the default gmin stepping with `.option rshunt=1e9`, which is slow (about 11 minutes a corner
for the 128-code sweep). The singular matrix warnings remain, and bench/run_deck.sh reports them
as errors although the solution converges.
