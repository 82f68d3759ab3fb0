# drecl

drecl generates upset-hardened SiGe current-mode logic cells for IHP SG13G2. Each cell is described by one YAML specification in `cells/`, from which drecl writes the schematic (CDL), the layout (gdsfactory source and GDS), a block abstract (LEF), a Liberty file per corner and a Verilog model. The cells are built from the kit's own npn13G2, rppd and ptap1 PCells and share one slice height, so they abut in a row with common VCC, VEE and bias rails.

## 1. Set-up

Two commands are needed, run from the project's root.

| Command | Result |
|---|---|
| `make` | builds every cell: views in `build/`, extraction, Liberty at tt and ss, Verilog |
| `make test` | runs the unit tests, then `signoff run signoff/drecl.toml` on what was just built |

`make` creates its own Python 3.12 virtual environment in `.venv` with uv. After a change to a generator, `make accept` copies the rebuilt views over the committed ones in `cdl/`, `lef/`, `gdsfactory/`, `lib/` and `verilog/`.

## 2. Tools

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

## 3. Layout of the repository

The tree is laid out as shown below.

| Path | Contents |
|---|---|
| `drecl/` | Python package: specification loader, device wrapper, slice template, topologies, views, characteriser |
| `cells/` | one YAML specification per cell |
| `magic/` | Magic Tcl for LEF abstracts |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `cdl/`, `lef/`, `verilog/`, `lib/`, `gdsfactory/` | committed views |
| `doc/` | design review and, later, datasheets and the device study |
| `tests/` | pytest cases, with self-written inputs in `tests/cases/` |

GDS, extraction output and waveforms are written to `build/` and never committed.
