PYTHON ?= .venv/bin/python
JOBS ?= $(shell nproc)

.PHONY: all netlists layouts signoff test sizing clean

all: netlists layouts

netlists:
	$(PYTHON) -m javor.netlist blocks/dac build/netlist

layouts:
	$(PYTHON) -m javor.build dac --jobs $(JOBS)

# sizing.toml is committed, so the sizing runs only when asked for (about 10 minutes on 8 cores)
sizing:
	$(PYTHON) blocks/dac/size.py --jobs $(JOBS)

signoff: all
	signoff run signoff/dac.toml

test:
	$(PYTHON) -m pytest -q -n $(JOBS) tests

clean:
	rm -rf build
