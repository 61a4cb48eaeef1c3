PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: test pytest signoff lane lane-behavioural plots clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

lane:
	$(PYTHON) benches/lane.py --corner $(CORNER)

lane-behavioural:
	$(PYTHON) benches/lane.py --corner $(CORNER) --behavioural

plots:
	$(PYTHON) benches/plot_channel.py
	$(PYTHON) benches/plot_eye.py $(CORNER)

clean:
	rm -rf build
