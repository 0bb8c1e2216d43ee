# Characterisation harness (issue 3): kit cells first; lugate cells plug in through lugate.char.
CHAR_ENV := PYTHONPATH=$(CURDIR)/src PDK=ihp-sg13g2
.PHONY: char-kit char-corners char-grid bench-char char-calibration char-calibration-paths

# Kit cells at the default corners (tt 27 C, ss 125 C) + full calibration vs the kit Liberty.
char-kit: $(STAMP)
	$(CHAR_ENV) $(PY) -m lugate.char.run --cells kit --corners default --report reports/char_kit.md
	$(CHAR_ENV) $(PY) -m lugate.char.calibrate --full --engine schematic,cc --report reports/calibration_full.md

# Test subset of Liberty points, on the kit's pre-layout netlists and on the extracted cells.
char-calibration: $(STAMP)
	$(CHAR_ENV) $(PY) -m lugate.char.calibrate --engine schematic,cc --report reports/calibration.md

# The same test subset through the legacy and the serial harness, side by side (issue 15).
char-calibration-paths: $(STAMP)
	$(CHAR_ENV) $(PY) -m lugate.char.calibrate --paths --report reports/calibration_paths.md

char-corners: $(STAMP)
	$(CHAR_ENV) $(PY) -m lugate.char.run --cells kit --corners corners --report reports/char_corners.md

# {tt,ss,ff,sf,fs} x {-40,0,27,85,125 C} x {1.08,1.2,1.32 V}: long.
char-grid: $(STAMP)
	$(CHAR_ENV) $(PY) -m lugate.char.run --cells kit --corners grid --report reports/char_grid.md --json build/char/grid.json

# Legacy and serial harness side by side on sg13g2_dfrbp_1 at tt 27 C at the kit grid, then
# views.liberty for the whole library at three corners at each grid of BENCH_LIBERTY (long).
BENCH_LIBERTY ?= coarse,full
bench-char: $(STAMP)
	$(CHAR_ENV) $(PY) -m lugate.char.speed --report reports/bench_char.md --liberty $(BENCH_LIBERTY)


# lugate primitives (lu_inv_x1, lu_nand2_x1, lu_nor2_x1) against the kit's equivalents, both extracted.
.PHONY: char-primitives
char-primitives: $(STAMP)
	$(CHAR_ENV) $(PY) -m lugate.char.primitives --report reports/primitives_vs_kit.md
