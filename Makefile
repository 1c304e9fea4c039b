# ---------------------------------------------------------------------------
# Makefile : GERT benches, tests and plots
# ---------------------------------------------------------------------------
CONFIG  := signoff/gert.toml
PYTHON  := python3
export PDK_ROOT ?= /opt/pdk

.PHONY: setup lane test unit signoff plots clean

setup:
	bash tools/setup.sh

# lane at the typical corner
lane: setup
	signoff sim $(CONFIG) lane --corner tt

# unit tests, then the sign-off run
test: setup unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff:
	signoff run $(CONFIG)

plots: setup
	$(PYTHON) tools/plot_channel.py
	$(PYTHON) tools/plot_eye.py

clean:
	rm -rf build
