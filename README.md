# javor

javor is a Python 3.11 library of sky130A analog layout primitives on laygo2, whose leaf devices are drawn by Magic's sky130 device generators. Two blocks are built from it alone: the 2-bit NRZ current-steering feedback DAC of a sigma-delta receiver, and the current-mode bandgap reference that sets its unit current.

## Set-up

On a fresh machine, the first command builds everything and signs it off, and the second runs the tests:

```
bash .ci/setup && make signoff
bash .ci/setup && make test
```

The project needs the machine's `signoff` command as a tool, together with Magic, Netgen, ngspice, KLayout and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line reads `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on rows of the open-items list.

The Python packages are pinned in `pyproject.toml`. laygo2 0.6.9 is taken from PyPI. Its interface package imports matplotlib without declaring it, so the project pins matplotlib itself.

## Make targets

| target | what it does |
|---|---|
| `make` | builds every leaf, layout and netlist from source into `build/` |
| `make signoff` | runs `signoff run` on each block configuration in `signoff/`, whole |
| `make test` | runs pytest on the library, its checkers and measurements |
| `make check-placement` | reads the built `dac_core` through Magic's extraction and fails unless each unit's source segments, and the replica's, are centred on the array with a neighbour on each side |
| `make step-check` | runs the retiming testbench at tt and ss_cold with its 5 ps maximum step and with a 1 ps step, and fails unless the figures agree within 0.5 ps and 1 mV (not part of CI; it fails today on the crossing levels, which the 5 ps step reads 4 to 6 mV low, see `doc/retiming.rst`) |
| `make picture` | renders the layout picture of `doc/dac.rst` from `build/gds/dac.gds` into the committed `doc/dac_layout.png` (run `make layouts` first) |
| `make sizing` | reruns the DAC sizing script, which rewrites the committed `blocks/dac/sizing.toml` (about 10 minutes on 8 cores, not part of CI) |

## Repository layout

| path | contents |
|---|---|
| `javor/` | the library: leaf devices, sky130A rules, layers and grids (`tech/`), drawing helpers and placers, laygo2 primitives (`primitives/`), the placement checker (`checks/`), ngspice runs and mismatch fits, and the Tcl scripts that Magic runs (`tcl/`) |
| `blocks/NAME/` | the block's layout assembly (`layout.py`), schematic templates, sizing script and its generated sizing file, its testbenches and the script that draws its layout picture |
| `signoff/` | signoff configurations, the locked limits files and the open-items list |
| `doc/` | reference documentation, the design review table and the testbench description |
| `tests/` | pytest cases, their inputs (`cases/`) and the patches of the fault entries (`faults/`) |
| `.ci/` | set-up and CI scripts |
| `build/` | every generated view and report, never committed |

The files `signoff/dac.limits.toml` and `signoff/bandgap.limits.toml` are copies of the locked specification and are never edited.

## Open items

Open items are listed in `signoff/pending`, one row each, with the key padded and followed by the reason. signoff still runs and prints every listed row. The list holds only rows of the locked open-items list, narrowed where that helps, and rows whose reason starts with `tool:`.
