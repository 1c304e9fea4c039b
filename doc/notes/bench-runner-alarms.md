# Block bench runner flagged clean runs

bench/run_deck.sh first failed a run on any log line that began with "error" or held "singular
matrix". The ser84 and mux41 benches print figures such as `errors = 0`, which matched, and the
driver and review decks log singular-matrix warnings on the release-load devices while gmin or
source stepping still converges. Each of those clean runs was reported as failed.

The runner now fails only on an ngspice error line ("Error:" or a bare "error"), "fatal",
"aborted" or "timestep too small", and it lists only lower-case `name = number` lines as figures.
A run whose operating point does not converge still stops on "timestep too small" or on the error
that ngspice prints after it.
