# lugate: build the library (make), run the tests (make test).
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
export PDK_ROOT ?= /opt/pdk
NPROC := $(shell nproc)

.PHONY: all lib test tools release template klayout clean
all: lib

# Python 3.12 found without HOME or PYENV_ROOT (mk/find-python312 says where it looked; PY312=... overrides)
$(STAMP): pyproject.toml
	@py=$$(sh mk/find-python312) && echo "venv from $$py" && $$py -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e .
	touch $@

venv: $(STAMP)

# Every PCell's default instance (and its schematic, views/cdl.schematic) into build/lib; then
# the XOR of Activ, GatPoly and Metal1 of each built cell with every kit cell (lugate.kit_xor):
# make fails when a cell equals a kit cell.
lib: $(STAMP)
	$(PY) -m lugate.build --out build/lib
	$(PY) -m lugate.kit_xor build/lib

# Every external tool the tests call, checked (and installed from Debian where it can be) first;
# then the whole suite: nothing skipped, slowest 25 tests and the total time at the end.
test: tools
	@start=$$(date +%s); rc=0; $(PY) -m pytest -q --durations=25 tests || rc=$$?; \
	  echo "make test: $$(( $$(date +%s) - start )) s wall, pytest exit $$rc"; exit $$rc

tools: $(STAMP)
	$(PY) -m lugate.tools --install

# Tag the version in pyproject.toml; refused while NOT_MET.toml holds a row.
release: $(STAMP)
	$(PY) -m lugate.notmet --require-empty
	git tag -a v$$($(PY) -c "import tomllib; print(tomllib.load(open('pyproject.toml','rb'))['project']['version'])") -m release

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
