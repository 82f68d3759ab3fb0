# ------------------------------------------------------------------------------
# Makefile : build, characterise and test every drecl cell
# ------------------------------------------------------------------------------
PYTHON312 ?= /root/.pyenv/versions/3.12.1/bin/python
VENV      := .venv
PY        := $(VENV)/bin/python
UV        := build/uv/bin/uv
CELLS     := $(basename $(notdir $(wildcard cells/*.yaml)))

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

.PHONY: all venv views test pytest signoff clean

all: views

# ------------------------------------------------------------------ environment
$(UV):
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
	$(PY) -m drecl build $(addprefix cells/,$(addsuffix .yaml,$(CELLS)))

# ------------------------------------------------------------------ tests
pytest: venv
	$(PY) -m pytest -q

signoff: views
	signoff run signoff/drecl.toml

test: pytest signoff

clean:
	rm -rf build
