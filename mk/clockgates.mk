# Clock gates and clock muxes (issue 5): glitch/mux benches and the comparison with the kit's
# sg13g2_lgcp_1 / sg13g2_mux2_1, extracted against extracted.
CG_ENV := PYTHONPATH=$(CURDIR)/src PDK=ihp-sg13g2
.PHONY: char-clockgates char-clockgates-corners

# tt 27 C (1.20 V) and ss 125 C (1.08 V).
char-clockgates: $(STAMP)
	$(CG_ENV) $(PY) -m lugate.char.cg_report --corners default --report reports/clockgates.md

# + ff -40 C (1.32 V).
char-clockgates-corners: $(STAMP)
	$(CG_ENV) $(PY) -m lugate.char.cg_report --corners all --report reports/clockgates.md

# The clock-gate tests alone (every drive, as in make test).
.PHONY: test-clockgates
test-clockgates: $(STAMP)
	$(CG_ENV) $(PY) -m pytest tests/test_clockgates.py -q
