# Liberty view (issue 6): every lugate cell characterised on its kpex 2.5D CC extraction at
# ff 1.32 V -40 C, tt 1.20 V 27 C, ss 1.08 V 125 C; from scratch (build, extract, simulate).
# Files: build/lib/liberty/lugate_{fast_1p32V_m40C,typ_1p20V_27C,slow_1p08V_125C}.lib, copied to
# lib/ (committed) when below 1 MB.  LIBERTY_GRID: full (default: the kit's 7x7 delay
# index, 7x7 setup/hold on the kit's 7 slews), std (5x5 comb, 3x3 seq, 1 constraint point), coarse
# (2x2, 1 constraint point: the tests' quick grid).  Each file's max_transition and
# max_capacitance are its tables' last index (views.liberty.table_range).
LIB_ENV := PYTHONPATH=$(CURDIR)/src PDK=ihp-sg13g2
LIBERTY_GRID ?= full
LIBERTY_JOBS ?= $(NPROC)
# e.g. LIBERTY_ARGS="--constraint-corners tt --energy-corners tt" (what fitted the shared machine)
LIBERTY_ARGS ?=
.PHONY: liberty liberty-test

liberty: $(STAMP)
	$(LIB_ENV) $(PY) -m lugate.views.liberty --fresh --grid $(LIBERTY_GRID) --jobs $(LIBERTY_JOBS) \
	  --out build/lib/liberty --work build/liberty --commit-dir lib $(LIBERTY_ARGS)

# The Liberty proof alone (also part of make test).
liberty-test: $(STAMP)
	$(PY) -m pytest -q tests/test_liberty.py
