# every target runs the project's own virtual environment, made from whichever python3 is on
# PATH, because a system Python may be externally managed and refuse pip
HOST_PYTHON ?= python3
VENV := $(abspath build/venv)
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
export PDK_ROOT ?= /opt/pdk

# apt package of each command that a target uses
TOOLS := verilator:verilator iverilog:iverilog g++:g++
SUDO := $(shell [ "$$(id -u)" = 0 ] || echo sudo)

.PHONY: setup build test pytest signoff lane slip flow ibis crossed plots sampler-seeds pi-seeds prbs31-long ber clean

setup: $(VENV)/.installed
	@missing=""; \
	for tool in $(TOOLS); do \
		command -v $${tool%%:*} >/dev/null || missing="$$missing $${tool##*:}"; \
	done; \
	if [ -n "$$missing" ]; then \
		echo "installing$$missing"; \
		$(SUDO) apt-get update -qq && $(SUDO) apt-get install -y -qq $$missing; \
	fi

$(VENV)/.installed: requirements.txt
	@[ -x $(PYTHON) ] || $(HOST_PYTHON) -m venv $(VENV) || { \
		echo "installing python3-venv"; \
		$(SUDO) apt-get update -qq && $(SUDO) apt-get install -y -qq python3-venv && $(HOST_PYTHON) -m venv $(VENV); }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the model library and the logic bench, which the model and lane benches call at every corner,
# and the interpolator's layout, whose extracted netlist every lane run simulates
build: setup
	$(MAKE) -C model PYTHON=$(PYTHON)
	$(MAKE) -C benches/logic build
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pi.py

test: build
	$(MAKE) pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each into its own log, printed whole when all are done.
# Each may start more benches than there are cores: the lanes' transients run for most of a
# whole run, and with one bench a core the cell benches waited behind the slow interpolator
# runs (at lower priority) until the lanes had ended.
SIGNOFF_JOBS ?= 16

signoff:
	@mkdir -p build && rm -f build/signoff-*.status build/signoff-*.log
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config -j $(SIGNOFF_JOBS) > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; cat build/signoff-$$name.log; \
		code=$$(cat build/signoff-$$name.status 2>/dev/null || echo 1); \
		[ "$$code" = 0 ] || status=$$code; \
	done; exit $$status

lane: build
	signoff sim signoff/lane.toml lane --corner $(CORNER)

# the edge outputs and the word slip on transistors at tt, by hand
slip: build
	signoff sim signoff/lane.toml slip --corner tt

# the logic through the OpenROAD flow into build/flow/rx_logic, by hand
flow:
	$(PYTHON) benches/flow.py

# the receiver pin's clamp tables and C_comp at the three ibis corners, by hand, and the .ibs made
# from them (model/vicinal_rx.py also writes the .ami and the .cpp)
IBIS_CORNERS := tt ss_hot ff_cold

ibis: setup
	$(PYTHON) benches/ibis.py --config build/scratch/ibis.toml
	for corner in $(IBIS_CORNERS); do \
		signoff sim build/scratch/ibis.toml ibis --corner $$corner --out build/ibis/$$corner -j 1 || exit 1; \
	done
	$(PYTHON) model/vicinal_rx.py

# each block's shortest bench at the crossed corners and tt, two runs at a time (about 28 CPU
# minutes, outside CI)
crossed: build
	$(PYTHON) benches/crossed_corners.py -j 2

# the plots of the last signoff run in build/signoff, each title naming RUN (the run's commit)
RUN ?= $(shell git rev-parse --short HEAD)

plots: build
	$(PYTHON) benches/plot_channel.py
	PLOT_RUN=$(RUN) $(PYTHON) benches/plot_eye.py $(CORNER)
	PLOT_RUN=$(RUN) $(PYTHON) benches/plot_bathtub.py build/signoff/lane/spec/model doc/bathtub.png
	PLOT_RUN=$(RUN) $(PYTHON) benches/plot_training.py build/signoff/lane/spec/model/tt/model/params.txt doc/training_tt.png

# long sweeps, run by hand and recorded in doc/long_runs.md (no CI target calls them)
LONG_RUNS := build/long_runs
SAMPLER_SEEDS := 16
PI_SEEDS := 16
PI_SEEDS_JOBS ?= 8

# signoff sim's own verdict on the row is not the target's: the summary reads every sample, and
# fails on a missing one as well as on the limit
sampler-seeds: setup
	signoff sim signoff/lane.toml sampler --corner tt --samples $(SAMPLER_SEEDS) -j 2 --out $(LONG_RUNS)/sampler_seeds; \
	$(PYTHON) benches/sampler_seeds.py $(LONG_RUNS)/sampler_seeds $(SAMPLER_SEEDS)

# the samples' curves give the model's jitter budget its mismatch pair, in a committed file
pi-seeds: setup
	signoff sim signoff/pi.toml pi --corner tt --samples $(PI_SEEDS) -j $(PI_SEEDS_JOBS) --out $(LONG_RUNS)/pi_seeds; \
	$(PYTHON) benches/pi_mismatch.py $(LONG_RUNS)/pi_seeds $(PI_SEEDS) model/pi_mismatch_tt.csv

prbs31-long: setup
	$(MAKE) -C benches/logic build
	$(PYTHON) benches/prbs31_long.py benches/logic/params_tt.txt $(LONG_RUNS)/prbs31_long

ber: setup
	$(MAKE) -C benches/logic build
	$(PYTHON) benches/ber.py benches/logic/params_tt.txt $(LONG_RUNS)/ber

clean:
	rm -rf build
