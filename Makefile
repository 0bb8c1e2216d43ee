# lugate: build the library (make), run the tests (make test).
PYENV_ROOT ?= $(shell pyenv root 2>/dev/null || echo $$HOME/.pyenv)
PY312 ?= $(PYENV_ROOT)/versions/3.12.1/bin/python
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
export PDK_ROOT ?= /opt/pdk
NPROC := $(shell nproc)

.PHONY: all lib test template klayout clean
all: lib

$(STAMP): pyproject.toml
	$(PY312) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e .
	touch $@

venv: $(STAMP)

# Every PCell's default instance (and its reference netlist) into build/lib.
lib: $(STAMP)
	$(PY) -m lugate.build --out build/lib

test: $(STAMP)
	$(PY) -m pytest -q -x tests

# Re-measure the row template from the kit library and freeze it.
template: $(STAMP)
	$(PY) -m lugate.tech.measure_template --write

# Open the KLayout app with the lugate library loaded.
klayout: $(STAMP)
	KLAYOUT_PYTHONPATH=$(CURDIR)/src klayout -e -rm src/lugate/klayout_macro.py

clean:
	rm -rf build

-include mk/*.mk

.PHONY: report-primitives
report-primitives: $(STAMP)
	$(PY) -m lugate.reports.primitives

.PHONY: report-sweep
report-sweep: $(STAMP)
	$(PY) -m lugate.reports.sweep

# Route every sequential / clock cell afresh and freeze the result (src/lugate/cells/routes).
.PHONY: routes
routes: $(STAMP)
	$(PY) -m lugate.geom.route_store --write
