# Sequential cells (issue 4): laid-out lugate latches/flip-flop vs the kit, extracted against extracted.
SEQ_ENV := PYTHONPATH=$(CURDIR)/src PDK=ihp-sg13g2
.PHONY: char-seq char-seq-corners char-clkslew

# tt 27 C (1.20 V) and ss 125 C (1.08 V).
char-seq: $(STAMP)
	$(SEQ_ENV) $(PY) -m lugate.char.seq_report --corners default --report reports/sequential.md $(SEQ_ARGS)

# + ff -40 C (1.32 V) and tt at -40, 0, 85, 125 C (1.20 V).  SEQ_ARGS=--resume reuses the (cell, corner)
# results a cut-short run kept (build/seq_char/done, keyed by the extracted netlist; not by bench code).
char-seq-corners: $(STAMP)
	$(SEQ_ENV) $(PY) -m lugate.char.seq_report --corners all --report reports/sequential.md $(SEQ_ARGS)

# Slowest clock edge at which the flip-flops still capture, at -40, 27, 125 C.
char-clkslew: $(STAMP)
	$(SEQ_ENV) $(PY) -m lugate.char.seq_clkslew --report reports/clock_slew.md

# Gate order and sizes of the NOR-style flip-flop and latches against the glitch bench (issue 14;
# schematic netlists; the chosen cells are checked extracted by tests/test_seq_glitch.py).
.PHONY: glitch-study glitch
glitch-study: $(STAMP)
	$(SEQ_ENV) $(PY) -m lugate.cells.glitch_study --report reports/glitch_study.md

# The glitch bench on every laid-out flip-flop and latch, extracted (what make test runs).
glitch: $(STAMP)
	$(SEQ_ENV) $(PY) -m lugate.char.glitch $(GLITCH_CELLS)
GLITCH_CELLS ?= lu_dff_sg_x1 lu_dff_sgb_x1 lu_dff_tg_x1 lu_dgff_x1 lu_dlat_sg_x1 lu_dlat_sg_x2 \
                lu_dlatn_sg_x1 lu_dlatr_sg_x1 lu_dlat_tg_x1

# Flip-flops and latches against dfrbp_1 / dlhq_1 at tt 1.20 V, -40..125 C (issue 14): glitch,
# slowest clock edge, clk->Q, setup/hold, leakage, Vmin, energy at 10 % activity.
# FF_ARGS=--resume reuses the (cell, corner, figure) results a cut-short run kept (build/ff_report);
# FF_ARGS=--no-energy until lugate.char.activity is merged.
.PHONY: char-flipflops
char-flipflops: $(STAMP)
	$(SEQ_ENV) $(PY) -m lugate.char.ff_report --report reports/flipflops.md $(FF_ARGS)
