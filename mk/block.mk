# Block (issue 7): lugate's test block (block/) through OpenROAD-flow-scripts on ihp-sg13g2 and the
# kit's sign-off (DRC full deck, LVS from write_cdl -include_fillers). Flow folders and outputs in
# build/block/<variant>; ORFS is read from $(FLOW_HOME) (default /opt/orfs/flow), never copied.
# Cores for ORFS (NUM_CORES), the kit DRC (--mp) and OpenROAD (-threads): lugate.parallel.jobs(),
# i.e. LUGATE_JOBS when set (e.g. `LUGATE_JOBS=3 make block` on a shared machine), else nproc.
export FLOW_HOME ?= /opt/orfs/flow
BLOCK_VARIANT ?= full
BLOCK_ENV := PYTHONPATH=$(CURDIR)/src PDK=ihp-sg13g2
.PHONY: block block-small block-views block-report block-test block-sta block-pin-access block-gls block-power

# views of the library the flow reads (GDS, CDL from `make lib`; LEF from `make views`)
block-views: $(STAMP)
	@test -f build/lib/lugate.lef || $(MAKE) views
	@ls build/lib/lu_*.gds >/dev/null 2>&1 || $(MAKE) lib
	$(BLOCK_ENV) $(PY) -m lugate.flows.block views

block: block-views
	$(BLOCK_ENV) $(PY) -m lugate.flows.block flow --variant $(BLOCK_VARIANT)
	$(BLOCK_ENV) $(PY) -m lugate.flows.block signoff --variant $(BLOCK_VARIANT)
	$(BLOCK_ENV) $(PY) -m lugate.flows.block sta --variant $(BLOCK_VARIANT)
	$(BLOCK_ENV) $(PY) -m lugate.flows.block gls --variant $(BLOCK_VARIANT)
	$(BLOCK_ENV) $(PY) -m lugate.flows.block power --variant $(BLOCK_VARIANT)
	$(BLOCK_ENV) $(PY) -m lugate.flows.block report

block-small:
	$(MAKE) block BLOCK_VARIANT=small

block-report: $(STAMP)
	$(BLOCK_ENV) $(PY) -m lugate.flows.block report

# the reduced block test (builds its own views; synthesis, place, route, LVS, full DRC, GLS),
# also part of make test
block-test: $(STAMP)
	$(PY) -m pytest -q tests/test_block.py

# OpenSTA at the three corners on the variant's last database (6_final, or 4_cts when routing stopped)
block-sta: $(STAMP)
	$(BLOCK_ENV) $(PY) -m lugate.flows.block sta --variant $(BLOCK_VARIANT)

# OpenROAD's pin access on build/lib/lugate.lef at every track phase of the platform (minutes)
block-pin-access: $(STAMP)
	$(BLOCK_ENV) $(PY) -m lugate.flows.pin_access --lef build/lib/lugate.lef --run-dir build/pin_access

# gate-level simulation (Icarus) of the routed netlist against the reference model: zero delay,
# SDF back-annotated at each corner (OpenSTA write_sdf from 6_final + SPEF), planted fault
block-gls: $(STAMP)
	@test -f build/lib/lugate.v || $(MAKE) views
	$(BLOCK_ENV) $(PY) -m lugate.flows.block gls --variant $(BLOCK_VARIANT) --corner all

# OpenSTA report_power (set_power_activity on the inputs) and clock-tree figures, routed block
BLOCK_CORNER ?= typ
block-power: $(STAMP)
	$(BLOCK_ENV) $(PY) -m lugate.flows.block power --variant $(BLOCK_VARIANT) --corner $(BLOCK_CORNER)
