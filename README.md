# drecl

drecl generates upset-hardened SiGe current-mode logic cells for IHP SG13G2. Each cell is described by one YAML specification in `cells/`, from which drecl writes the schematic (CDL), the layout (gdsfactory source and GDS), a row-cell abstract (LEF), a Liberty file per corner and a Verilog model. The cells are built from the kit's own npn13G2, rppd and ptap1 PCells. Each is a whole number of sites of the project's own site, drecl_site (0.48 um by 42.00 um, `lef/drecl_site.lef`), so the cells abut in rows with common VCC, VEE and bias rails and route in a placed block. A specification may list the cell's stages, each with its role (logic, storage or output), tail current and Nx, so that a stage runs at a drive of its own; the latch and the divide-by-2 use it for their hardened storage.

## 1. Set-up

Two commands are needed, run from the project's root.

| Command | Result |
|---|---|
| `make` | builds every cell: views in `build/`, extraction, Liberty at tt and ss, Verilog |
| `make test` | builds every cell, runs the unit tests and the device study, places and routes drecl_block, runs `signoff run` on the library and on the device cells and writes the datasheets, timing each step |
| `make block` | places and routes drecl_block from `build/block/drecl_block.v` with OpenROAD and writes its ODB, DEF, SPEF, abstract LEF and GDS to `build/block/` |
| `make sta` | times the routed block with OpenSTA at tt |

`make` creates its own Python 3.12 virtual environment in `.venv` with uv. It takes the interpreter from `/root/.pyenv/versions/3.12.1` where that exists and otherwise `python3.12` from PATH, and stops with one line when neither is found (`make PYTHON312=/path/to/python3.12` names another). After a change to a generator, `make accept` copies the rebuilt views over the committed ones in `cdl/`, `lef/`, `gdsfactory/`, `lib/`, `verilog/` and `doc/datasheets/`.

## 2. Verification

Every figure of the specification is measured by the project's own benches (`drecl/bench/`, one module per kind of bench), which `signoff run` calls once per corner on the netlist that `signoff extract` writes. The upset benches strike every net of each extracted cell and of a bias row, and write the critical charge of each net, sense and state to `build/upset/CELL.csv`, which the datasheets read. Every cell is biased by the library's own bias cell, drecl_bias. The kit's npn13G2 heats itself, so a transient that starts from a DC point with its input held starts with one device of every pair warmer than its partner. The timing benches therefore take delay, skew, distortion and ripple from a thermally balanced start, in which every HBT's thermal node is set to the mean of its temperatures in the held DC states, and print the shift of the first edge after a held DC start as thermal_ps. Each bench's log says which start each figure uses. `python -m drecl.thermal_study` compares the balanced start with a run of the clock of over 70 ns. The datasheets in `doc/datasheets/` are written from the figures of the last sign-off run and name that run. The device study (`make device-study`) runs every device that the wrapper places, from the kit's PCells and from ihp-gdsfactory, through the kit's own DRC and LVS decks, and `doc/device_study.rst` gives its findings.

## 3. Run time

No run of the project is limited by seconds, so a slower machine makes CI slower and never makes it fail. A simulation ends by the transient's own step and iteration limits and a search by its step count, and every other tool runs to its own completion. Only `signoff` keeps a clock of its own for the benches that it starts. Worker pools are sized from the cores in the process's affinity mask, and every ngspice run holds one simulation slot (a lock file in `build/cores/`) while it runs. A process has as many slots as cores in its mask, so the benches that `signoff` starts side by side share the cores between them.

`make test` logs the wall time and the CPU time (user plus system of the step's whole process tree) of each step in `build/ci/steps.tsv`, and `.ci/run` prints them as a table with the total. Each bench also prints its own CPU time in its log, and `.ci/run` sums these over the sign-off run. The table is a benchmark and gates nothing. A run held to two cores is started with `taskset -c 0,1 .ci/run`.

## 4. Tools

The tools below must be on the machine. They are not installed by the project.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: kit DRC and LVS, extraction, LEF, logic, Liberty and arcs, specification rows |
| Magic | LEF abstracts |
| ngspice | characterisation, with the kit's `.spiceinit` and `PDK=ihp-sg13g2` |
| KLayout | the kit's PCells (library SG13_dev) and DRC deck |
| OpenSTA, Yosys | read the Liberty files inside `signoff` |

Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`, which CI prints after every run.

The Python packages are gdsfactory 9.51 and ihp-gdsfactory 2.0.1, the latter installed with `--no-deps`. ihp-gdsfactory imports sax and pdk-schema at start-up, so these two are installed beside it. Every package that the brief names is served by the registry, so no stand-in is used.

## 5. Layout of the repository

The tree is laid out as shown below.

| Path | Contents |
|---|---|
| `drecl/` | Python package: specification loader, device wrapper, slice template, topologies, views, characteriser |
| `cells/` | one YAML specification per cell |
| `magic/` | Magic Tcl for LEF abstracts |
| `benches/` | SPICE decks of the device study's own bench |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `flow/` | OpenROAD, KLayout and OpenSTA scripts of the routed block |
| `cdl/`, `lef/`, `verilog/`, `lib/`, `gdsfactory/` | committed views |
| `doc/` | design review, device study and datasheets |
| `tests/` | pytest cases, with self-written inputs in `tests/cases/` |

GDS, extraction output and waveforms are written to `build/` and never committed.
