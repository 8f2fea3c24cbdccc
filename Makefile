# bearclk

# Python packages go into a virtual environment under build, because a distribution's own Python
# refuses pip outside one (PEP 668). Benches that signoff starts find it first on PATH.
BASE_PYTHON := $(shell command -v python3)
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup loop logic flow test pytest signoff pending clean fits fit-crossing pump-codes tuning-plot datasheet-tables trim trim-low-ii trim-track layout noise-plot lock-times

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Typical closed loop on transistors from a 1 ns phase error, with its lock transient plot
loop: setup layout
	$(PYTHON) benches/closure.py --corner tt --plot doc/plots/lock_transient_tt.png

# Logic testbench and reset test in Icarus
logic:
	sh tb/run_logic.sh
	sh tb/run_reset.sh

# Control logic through the stock OpenROAD flow, under build/flow
flow: setup
	$(PYTHON) flow/run.py

# Model fit at every corner, kept under model/fits
# signoff sim exits non-zero while a row of the bench has no figure, so the copied fit is checked instead.
FIT_CORNERS := tt ss_hot ff_cold ff_hot
fits: setup
	mkdir -p model/fits
	@failed=""; for corner in $(FIT_CORNERS); do \
	  rm -f build/signoff/bearclk.sim.model/spec/model/$$corner/fit_$$corner.json; \
	  signoff sim signoff/bearclk.toml model --corner $$corner; \
	  cp build/signoff/bearclk.sim.model/spec/model/$$corner/fit_$$corner.json model/fits/$$corner.json \
	    || failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "no fit at:$$failed"; exit 1; fi

# Model fit at ss, -40 C and 1.71 V, outside CI
fit-crossing: setup
	mkdir -p model/fits
	rm -f build/signoff/bearclk.sim.model/spec/model/ss_cold/fit_ss_cold.json
	signoff sim model/crossing.toml model --corner ss_cold; \
	cp build/signoff/bearclk.sim.model/spec/model/ss_cold/fit_ss_cold.json model/fits/ss_cold.json

# Tuning curves of the kept fits
tuning-plot: setup
	$(PYTHON) model/plot_tuning.py

# Band table and temperature drift for the datasheet, from the kept fits
datasheet-tables: setup
	$(PYTHON) model/datasheet_tables.py

# Behavioural lock time at N = 10, 15 and 20 on the kept fits, outside CI
lock-times: setup
	$(PYTHON) model/lock_times.py

# Pump codes per N from the kept fits
PUMP_CORNERS := tt ss_hot ff_cold ff_hot ss_cold
pump-codes: setup
	$(PYTHON) model/pump_codes.py --corners $(PUMP_CORNERS)

# Unit tests, then the whole sign-off on every configuration
test: setup pytest pending signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# VCO layout from its Magic script, under build/layout
# Magic exits 0 even when its technology fails to load, so the GDS itself is checked.
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
layout:
	rm -f build/layout/vco.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco.tcl < /dev/null
	@test -s build/layout/vco.gds || { echo "layout: magic wrote no build/layout/vco.gds"; exit 1; }

signoff: layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

# Whole SAR on transistors at tt, and the trim bench at the lowest legal Ii at ff_hot, outside CI
trim: setup
	signoff sim benches/trim_long.toml trim_sar --corner tt --samples 0

trim-low-ii: setup
	signoff sim benches/trim_long.toml trim_low_ii --corner ff_hot --samples 0

# Two tracking moves of the trim on transistors, outside CI
# START is the start setting in half LSB from code 64 with the trial unit off (-2 is code 63, -1 is code 64 with the trial unit on).
CORNER ?= tt
START ?= auto
trim-track: setup
	signoff sim benches/trim_long.toml trim_track --corner $(CORNER) --samples 0 -D track_start=$(START) --out build/signoff/trim_track.$(CORNER).$(START)

# Jitter estimate at tt and its phase noise plot, outside CI
NOISE_RUN := build/signoff/bearclk.sim.noise/spec/noise/tt
# signoff sim exits non-zero while the jitter row is missed, so the bench's table is checked instead.
noise-plot: setup layout
	rm -f $(NOISE_RUN)/phase_noise.txt
	-signoff sim signoff/bearclk.toml noise --corner tt
	$(PYTHON) benches/noise_plot.py $(NOISE_RUN)/phase_noise.txt doc/plots/phase_noise_tt.png
