# crossring_tvfit

crossring_tvfit reimplements the temperature and voltage monitor of "Temperature and Voltage Measurement for Field Test Using an Aging-Tolerant Monitor" on sky130_fd_sc_hd. Ring-oscillator candidates built from kit cells are simulated in ngspice over a grid of temperature and supply points, and the same cells are characterised into NLDM Liberty that OpenSTA and Yosys read.

## Commands

| command | what it does |
|---|---|
| `make study` | installs the Python packages, extracts the cells, sweeps every ring candidate of the menu (reusing the committed records where their keys still match), writes the study report and page, builds the Liberty sample and signs it off |
| `make test` | what CI runs: unit tests, the nand2_1 library at tt_025C_1v80 and tt_120C_1v65 characterised afresh, the unseen-point gate, the pending list, `signoff run signoff/tvfit.toml`, the comparison of a Dask cluster on 127.0.0.1 with the local pool, and `tvfit report` installed in a fresh virtual environment and run outside the checkout |

Both commands do their own set-up on a fresh machine. The command line is `python3 -m crossring_tvfit`, or `tvfit` after `pip install .` (`--help` lists the subcommands). Either works on the results/, signoff/ and build/ of the folder it runs in, or of the folder that `--root DIR` names (`TVFIT_ROOT` when no `--root` is given), so an installed `tvfit` needs no checkout. `--jobs N` sets the number of ngspice processes (by default the cores that the command may run on, and a sweep refuses more unless `--oversubscribe` is given), `--scheduler ADDRESS` runs them on a Dask distributed cluster instead, and `--no-cache` runs ngspice afresh, bypassing both the cache and the committed records.

## Tools

| tool | use |
|---|---|
| Python 3.11 with numpy, jinja2, liberty-parser, distributed, pytest, pytest-xdist | the package and its tests (`requirements.txt`) |
| ngspice 45 | every simulation, one thread per run |
| sky130A in `$PDK_ROOT` | combined device models, cell layouts, LEF and the Liberty header |
| `signoff` | extraction of the cell netlists and sign-off of the written Liberty |

`signoff` is the project's sign-off tool and must be installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that all stand on signoff/pending, which lists every part not built yet and every figure not met.

## Layout

| path | contents |
|---|---|
| crossring_tvfit/ | the package: cells, rings, deck templates, job pool and cache, raw reader, frequency measurement, characterisation, Liberty writer, gates |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| results/ | committed study records and the command that made them |
| doc/ | reference manual, design review table, measured figures and the ring selection study (study.rst) |
| tests/ | pytest suite; cases/ holds inputs the project wrote, fixtures/ files taken from elsewhere, faults/ the planted patches |

Build output, run folders, the cache and waveforms stay under build/, which is not committed.
