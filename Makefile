# ---------------------------------------------------------------------------
# Makefile : GERT benches, tests and plots
# ---------------------------------------------------------------------------
CONFIG  := signoff/gert.toml
PYTHON  := python3
export PDK_ROOT ?= /opt/pdk

CORNER  ?= tt
CORNERS := tt ss_hot ss_cold ff_hot ff_cold

# the sweeps below run every corner, or only the one given as CORNER=
SWEEP   = $(if $(filter command line environment,$(origin CORNER)),$(CORNER),$(CORNERS))
BLOCKS  := $(basename $(notdir $(wildcard bench/*_tb.sp bench/review_*.sp)))

.PHONY: setup lane model logic logic_slip flow test unit signoff plots blocks ibal_table crossed \
        wire2x bounce_variants release_variants lane_release_variants clean

setup:
	bash tools/setup.sh

# lane at the typical corner
lane: setup
	signoff sim $(CONFIG) lane --corner tt

# block measurements and the logic trained on the model, typical corner
model: setup
	signoff sim $(CONFIG) model --corner tt

# self-checking logic bench and the Icarus reset test
logic: setup
	$(PYTHON) bench/logic.py

# outside CI: the DR32 slip (driver codes following the registers every cycle)
# on a copy of the tree; passes only when the logic bench catches it
SLIP_PATCH := tests/cases/dr32_codes_follow_registers.patch
SLIP_COPY  := build/logic_slip

logic_slip: setup
	rm -rf $(SLIP_COPY)
	mkdir -p $(SLIP_COPY)
	rsync -a --exclude build --exclude .git ./ $(SLIP_COPY)/
	patch -d $(SLIP_COPY) -p1 < $(SLIP_PATCH)
	$(PYTHON) $(SLIP_COPY)/bench/logic.py --folder $(SLIP_COPY)/build/run/logic \
	    | tee $(SLIP_COPY)/figures.txt
	@grep -Eq '^case writes_while_driving +FAIL' $(SLIP_COPY)/figures.txt \
	    && grep -Eq '^case codes_steady_while_driving +FAIL' $(SLIP_COPY)/figures.txt \
	    && echo "logic_slip: caught" \
	    || { echo "logic_slip: no FAIL of both cases, see $(SLIP_COPY)"; exit 1; }

# logic through the stock ASAP7 flow, its timing at both corners, and the layout plot
flow: setup
	$(PYTHON) bench/flow.py
	$(PYTHON_EXE) tools/plot_layout.py --run "$$(git describe --always --dirty), make flow"

# unit tests, then the sign-off run
test: setup unit signoff

# unit test modules side by side; any failure fails the target
unit:
	bash tools/run_tests.sh

signoff:
	signoff run $(CONFIG)

plots: setup
	$(PYTHON) tools/plot_channel.py
	$(PYTHON) tools/plot_eye.py
	$(PYTHON) tools/plot_budget.py ss_hot build/signoff/gert/spec/model/ss_hot "signoff run"

# one ibal table for all five corners, chosen on the model
ibal_table: setup
	$(PYTHON) tools/choose_ibal.py

# crossed corners outside CI, one ngspice run at a time
CROSSED_BENCHES ?= clocks_tb clocks_lane_tb ser84_tb replica_tb cal_power_tb ibal_tb measure supply rl release comp deemph ibal

crossed: setup
	status=0; for crossing in $$($(PYTHON) bench/crossed.py --list); do \
	    $(PYTHON) bench/crossed.py run $$crossing $(CROSSED_BENCHES) || status=1; \
	done; exit $$status

# every block bench at one corner, each in its own run folder
blocks: setup
	for deck in $(BLOCKS); do \
	    bench/run_deck.sh bench/$$deck.sp $(CORNER) build/run/$$deck/$(CORNER) || exit 1; \
	done

# lane with every wire load doubled, one corner at a time
wire2x: setup
	status=0; for corner in $(SWEEP); do \
	    mkdir -p build/run/wire2x/$$corner; \
	    $(PYTHON) bench/lane.py lane --corner $$corner build/run/wire2x/$$corner --wire-scale 2 \
	        > build/run/wire2x/$$corner/figures.txt 2> build/run/wire2x/$$corner/stderr.txt \
	        || { echo "wire2x: $$corner failed, see build/run/wire2x/$$corner"; status=1; }; \
	    echo "---- wire2x $$corner"; cat build/run/wire2x/$$corner/figures.txt; \
	done; exit $$status

# bounce variants that no row judges: ibal off, every group at once, idle exits
bounce_variants: setup
	status=0; for corner in $(SWEEP); do \
	    mkdir -p build/run/bounce_variants/$$corner; \
	    $(PYTHON) bench/bounce.py --variants --corner $$corner build/run/bounce_variants/$$corner \
	        > build/run/bounce_variants/$$corner/figures.txt \
	        || { echo "bounce_variants: $$corner failed, see build/run/bounce_variants/$$corner"; status=1; }; \
	    echo "---- bounce_variants $$corner"; cat build/run/bounce_variants/$$corner/figures.txt; \
	done; exit $$status

# release variants that no row judges: every group at once on PRBS7
release_variants: setup
	status=0; for corner in $(SWEEP); do \
	    mkdir -p build/run/release_variants/$$corner; \
	    $(PYTHON) bench/release.py --all-at-once --corner $$corner build/run/release_variants/$$corner \
	        > build/run/release_variants/$$corner/figures.txt \
	        || { echo "release_variants: $$corner failed, see build/run/release_variants/$$corner"; status=1; }; \
	    echo "---- release_variants $$corner"; cat build/run/release_variants/$$corner/figures.txt; \
	done; exit $$status

# lane variants that no row judges: every group released at once, at the fast
# corners or at the one given as CORNER=; the lane of the same corner is the
# release order's reference
FAST  := ff_hot ff_cold
FAST_SWEEP = $(if $(filter command line environment,$(origin CORNER)),$(CORNER),$(FAST))

lane_release_variants: setup
	status=0; for corner in $(FAST_SWEEP); do \
	    mkdir -p build/run/lane_release0/$$corner; \
	    $(PYTHON) bench/lane.py lane --corner $$corner build/run/lane_release0/$$corner \
	        --release 0,0,0,0 \
	        > build/run/lane_release0/$$corner/figures.txt 2> build/run/lane_release0/$$corner/stderr.txt \
	        || { echo "lane_release_variants: $$corner failed, see build/run/lane_release0/$$corner"; status=1; }; \
	    echo "---- lane_release_variants $$corner"; cat build/run/lane_release0/$$corner/figures.txt; \
	done; exit $$status

clean:
	rm -rf build
