PYTHON ?= .venv/bin/python
JOBS ?= $(shell nproc)

.PHONY: all netlists layouts signoff test clean

all: netlists layouts

netlists:
	$(PYTHON) -m javor.netlist blocks/dac build/netlist

layouts:
	$(PYTHON) -m javor.build dac --jobs $(JOBS)

signoff: all
	signoff run signoff/dac.toml

test:
	$(PYTHON) -m pytest -q -n $(JOBS) tests

clean:
	rm -rf build
