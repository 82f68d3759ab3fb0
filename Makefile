# ------------------------------------------------------------------------------
# Makefile : build, characterise and test every drecl cell
# ------------------------------------------------------------------------------
PYENV312  := /root/.pyenv/versions/3.12.1/bin/python
PYTHON312 ?= $(firstword $(wildcard $(PYENV312)) $(shell command -v python3.12 2>/dev/null))
VENV      := .venv
PY        := $(VENV)/bin/python
UV        := build/uv/bin/uv
CELLS     := $(basename $(notdir $(wildcard cells/*.yaml)))

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export UV_NATIVE_TLS := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

SPECS     := $(addprefix cells/,$(addsuffix .yaml,$(CELLS)))
CORNERS   := tt ss

.PHONY: all venv views device-cells device-study extract liberty verilog block sta accept datasheets test pytest signoff clean

all: views device-cells extract liberty verilog

# ------------------------------------------------------------------ environment
$(UV):
	@test -n "$(PYTHON312)" || { echo "make: no Python 3.12: neither $(PYENV312) nor python3.12 on PATH" >&2; exit 1; }
	$(PYTHON312) -m venv build/uv
	build/uv/bin/pip install --quiet uv==0.13.15

$(VENV)/.installed: pyproject.toml | $(UV)
	$(UV) venv --quiet --allow-existing --python $(PYTHON312) $(VENV)
	$(UV) pip install --quiet --python $(PY) -e '.[test]'
	$(UV) pip install --quiet --python $(PY) --no-deps ihp-gdsfactory==2.0.1
	touch $@

venv: $(VENV)/.installed

# ------------------------------------------------------------------ views
views: venv
	$(PY) -m drecl build $(SPECS)

device-cells: venv
	$(PY) -m drecl device-cells --out build/device_cells

device-study: device-cells
	$(PY) -m drecl.study --out build/study

extract: views
	signoff extract signoff/drecl.toml $(CELLS)

liberty: extract
	$(foreach corner,$(CORNERS),$(PY) -m drecl characterise --corner $(corner) $(SPECS) &&) true

# Verilog delays come from the committed Liberty, so the model follows what is signed off.
verilog: venv
	$(PY) -m drecl verilog --liberty lib/tt/drecl_tt.lib $(SPECS)

# datasheets read the figures of the last sign-off run
datasheets: venv
	$(PY) -m drecl.datasheet $(CELLS)

# copy freshly built views over the committed ones
accept:
	cp build/cdl/*.cdl cdl/
	cp build/device_cells/*.cdl cdl/devices/
	cp build/study/device_study_table.rst doc/
	cp build/lef/*.lef lef/
	cp build/gdsfactory/*.py gdsfactory/
	$(foreach corner,$(CORNERS),cp build/lib/$(corner)/*.lib lib/$(corner)/ &&) true
	$(PY) -m drecl verilog --liberty lib/tt/drecl_tt.lib $(SPECS)
	cp build/verilog/*.v verilog/
	mkdir -p doc/datasheets
	cp build/datasheets/*.md doc/datasheets/

# ------------------------------------------------------------------ block
BLOCK         := build/block
BLOCK_NETLIST := $(BLOCK)/drecl_block.v
BLOCK_LEFS    := $(addprefix lef/,$(addsuffix .lef,$(CELLS)))
BLOCK_GDS     := $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))
BLOCK_FILES   := $(addprefix drecl_block.,odb def spef lef gds)
SITE_LEF      := lef/drecl_site.lef
TECH_LEF      := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
LAYER_MAP     := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/sg13g2.map

# The flow writes into a folder of its own, whose results are moved into
# $(BLOCK) only once every step has passed.
# The strap pitch comes from the cells' supply currents, and the rail check
# judges the placed rails once the block is written.
block: views lib/tt/drecl_tt.lib
	mkdir -p $(BLOCK) && rm -f $(addprefix $(BLOCK)/,$(BLOCK_FILES))
	$(PY) -m drecl block blocks/drecl_block.yaml --out $(BLOCK_NETLIST)
	pitch=$$($(PY) -m drecl rails pitch blocks/drecl_block.yaml) && \
	work=$$(mktemp -d $(BLOCK)/run.XXXXXX) && trap 'rm -rf "$$work"' EXIT && \
	BLOCK_OUT=$$work BLOCK_REPORTS=$(BLOCK) BLOCK_NETLIST=$(BLOCK_NETLIST) BLOCK_LIBERTY=lib/tt/drecl_tt.lib \
	BLOCK_STRAP_PITCH=$$pitch \
	BLOCK_TECH_LEF=$(TECH_LEF) BLOCK_SITE_LEF=$(SITE_LEF) BLOCK_LEFS="$(BLOCK_LEFS)" \
	openroad -exit -no_init -log $(BLOCK)/drecl_block.log flow/block.tcl && \
	$(PY) flow/merge.py --def $$work/drecl_block.def --top drecl_block --map $(LAYER_MAP) \
	  --lef $(TECH_LEF) $(SITE_LEF) $(BLOCK_LEFS) --gds $(BLOCK_GDS) --out $$work/drecl_block.gds && \
	mv $(addprefix $$work/,$(BLOCK_FILES)) $(BLOCK)/
	$(PY) -m drecl rails $(BLOCK)/drecl_block.def

sta:
	BLOCK=$(BLOCK) BLOCK_NETLIST=$(BLOCK_NETLIST) sta -no_splash -exit flow/sta.tcl

# ------------------------------------------------------------------ tests
pytest: all
	$(PY) -m pytest -q

signoff: all block
	signoff run signoff/drecl.toml
	signoff run signoff/devices.toml

# Each step of the test runs in a make of its own, so its wall and CPU time can
# be logged. Steps already made are passed with -o, so nothing is built twice.
STEP_LOG  := build/ci/steps.tsv
STEP      := python3 -m drecl.steptime run --log $(STEP_LOG) --name
SUBMAKE   := $(MAKE) --no-print-directory

test:
	rm -f $(STEP_LOG)
	$(STEP) "environment"          -- $(SUBMAKE) venv
	$(STEP) "views and extraction" -- $(SUBMAKE) views device-cells extract
	$(STEP) "Liberty and Verilog"  -- $(SUBMAKE) -o views -o extract liberty verilog
	$(STEP) "pytest"               -- $(SUBMAKE) -o all pytest
	$(STEP) "device study"         -- $(SUBMAKE) -o device-cells device-study
	$(STEP) "block"                -- $(SUBMAKE) -o views block
	$(STEP) "signoff run drecl"    -- signoff run signoff/drecl.toml
	$(STEP) "signoff run devices"  -- signoff run signoff/devices.toml
	$(STEP) "datasheets"           -- $(SUBMAKE) datasheets
	python3 -m drecl.steptime table --log $(STEP_LOG)

clean:
	rm -rf build
