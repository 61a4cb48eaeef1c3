PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
export PDK_ROOT ?= /opt/pdk

# apt package of each command that a target uses
TOOLS := verilator:verilator iverilog:iverilog g++:g++
SUDO := $(shell [ "$$(id -u)" = 0 ] || echo sudo)

.PHONY: setup build test pytest signoff lane plots clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@missing=""; \
	for tool in $(TOOLS); do \
		command -v $${tool%%:*} >/dev/null || missing="$$missing $${tool##*:}"; \
	done; \
	if [ -n "$$missing" ]; then \
		echo "installing$$missing"; \
		$(SUDO) apt-get update -qq && $(SUDO) apt-get install -y -qq $$missing; \
	fi

# the model library and the logic bench, which the model and lane benches call at every corner
build: setup
	$(MAKE) -C model
	$(MAKE) -C benches/logic build

test: build
	$(MAKE) pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

lane: build
	signoff sim signoff/lane.toml lane --corner $(CORNER)

plots: build
	$(PYTHON) benches/plot_channel.py
	$(PYTHON) benches/plot_eye.py $(CORNER)
	$(PYTHON) benches/plot_bathtub.py build/signoff/lane/spec/model doc/bathtub.png
	$(PYTHON) benches/plot_training.py benches/logic/params_tt.txt doc/training_tt.png

clean:
	rm -rf build
