# Views (issue 6): LEF abstracts and Verilog models of every fixed cell, read from the layouts
# and the specs. build/lib/<cell>.lef, <cell>.v, lugate.lef, lugate.v.
VIEWS_ENV := PYTHONPATH=$(CURDIR)/src PDK=ihp-sg13g2
.PHONY: views views-check

views: $(STAMP)
	$(VIEWS_ENV) $(PY) -m lugate.views.lef --out build/lib
	$(VIEWS_ENV) $(PY) -m lugate.views.verilog --out build/lib
