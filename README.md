# OPVAR

OPVAR turns ngspice Monte Carlo runs of ring oscillators into on-chip variation data that timing tools read. It characterises standard cells of two open PDKs side by side, sky130A (sky130_fd_sc_hd) and ihp-sg13g2 (sg13g2_stdcell), at the typical corner and 25 C. Every number it writes comes from its own ngspice runs on the kit's device models and cell netlists. The method and its limits are described in the user guide (doc/user_guide.rst), and the design review is kept in doc/design_review.rst.

## Commands

| command | what it does |
|---|---|
| `make` | sets up the virtual environment in .venv if needed, characterises the Liberty libraries, runs the Monte Carlo steps for both kits and the project's own checks |
| `make test` | characterises inv_2 and nand2_1 afresh, replays the committed cells, runs the test suite and the project's own checks |

Other targets are `make lib`, `make cells` (characterises the cells that CI does not rebuild and writes them with their records into liberty/cells/), `make liberty` (copies the built libraries into liberty/), `make mc`, `make arrays` (virtual arrays and their decomposition into results/KIT/decomposition.csv and .md), `make consistency`, `make check`, `make steps`, `make bench` and `make signoff`. Every ngspice run is single-threaded, and `WORKERS` sets how many run at once (the default is the core count).

## Tools

The project needs these tools on PATH: ngspice 45, Icarus Verilog, Yosys, OpenSTA (`sta`) and `signoff`, the sign-off command installed on the machine. `signoff run signoff/sky130.toml` and `signoff run signoff/ihp.toml` judge the written libraries against fresh ngspice runs and the kits' own tables. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the unmet list, signoff/pending, which CI prints.

The kits are read from the folder that `$PDK_ROOT` names, and `make` sets it to the machine's kit folder when it is unset. Python 3.11 with numpy, scipy, pandas, matplotlib, jinja2, liberty-parser and pytest is installed into .venv from PyPI by `make`, at the versions pinned in constraints.txt, because CI compares rebuilt libraries and Monte Carlo files with the committed ones. The environment is made again when that file changes.
