PYTHON ?= .venv/bin/python
BUILD ?= build
JOBS ?= $(shell nproc)

.PHONY: all leaves netlists layouts signoff test clean

all: netlists layouts

netlists:
	$(PYTHON) -m javor.netlist blocks/dac $(BUILD)/netlist

layouts:
	$(PYTHON) -m javor.build dac --build $(BUILD) --jobs $(JOBS)

signoff: all
	signoff run signoff/dac.toml

test:
	$(PYTHON) -m pytest -q -n $(JOBS) tests

clean:
	rm -rf $(BUILD)
