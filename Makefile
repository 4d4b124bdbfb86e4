PYTHON ?= .venv/bin/python
JOBS ?= $(shell nproc)

.PHONY: all netlists layouts signoff test sizing clean check-placement step-check picture

all: netlists layouts

netlists:
	$(PYTHON) -m javor.netlist blocks/dac build/netlist

layouts:
	$(PYTHON) blocks/dac/layout.py --jobs $(JOBS)

# sizing.toml is committed, so the sizing runs only when asked for (about 10 minutes on 8 cores)
sizing:
	$(PYTHON) blocks/dac/size.py --jobs $(JOBS)

signoff: all
	signoff run signoff/dac.toml

# checks the built layout as it is, so run 'make layouts' first
check-placement:
	$(PYTHON) -m javor.checks.placement build/mag/dac_core.mag --gate vb --groups cs1,cs2,cs3,rep --leaf build/leaf --work build/placement/dac_core

# the retiming bench at its committed step against a 1 ps step, at tt and ss_cold (about 2 minutes, not in CI)
step-check:
	$(PYTHON) blocks/dac/benches/step_check.py

# the layout picture of doc/dac.rst, committed; run 'make layouts' first
picture:
	$(PYTHON) blocks/dac/picture.py build/gds/dac.gds doc/dac_layout.png --width 400

test:
	$(PYTHON) -m pytest -q -n $(JOBS) tests

clean:
	rm -rf build
