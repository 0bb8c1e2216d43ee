# Liberty view (issue 6)

Generator: `make liberty` (mk/lib.mk) = `python -m lugate.views.liberty --fresh --grid $(LIBERTY_GRID)
--jobs $(LIBERTY_JOBS) --out build/lib/liberty --work build/liberty --commit-dir lib $(LIBERTY_ARGS)`.
Pipeline: every fixed cell (views.catalog) → PCell → GDS + CDL → kpex 2.5D CC (LVS checked) →
harness benches of lugate.char.bench (comb_tables, clk_to_q, constraint, min_pulse_width, leakage,
pin_caps, energy) → one JSON per cell and corner → views/templates/liberty.lib.j2 →
`lugate_{fast_1p32V_m40C,typ_1p20V_27C,slow_1p08V_125C}.lib`. Units and thresholds are the kit's
(ns, pF, pW, pJ; 50 % delay, 20–80 % slew). Input edges have the kit inv_1's output shape.

## Grids
| grid | delay and transition (comb, clock→Q, latch D→Q) | setup, hold (data × clock slew); mpw | search resolution |
|---|---|---|---|
| full (`make liberty`, the committed files) | 7 slews (the kit's: 0.0186 … 2.5074 ns) × 9 loads (the kit's 0.001 … 0.3 pF and 0.005, 0.01 pF) | 7 × 7 on the kit's 7 slews; mpw on the same 7 | 2 ps |
| std | 5×5 comb, 3×3 sequential (kit subset) | 1 point: 0.0186 ns | 5 ps |
| coarse | 2×2: slew 0.0186, 0.3294 ns × load 0.001, 0.0648 pF | 1 point: 0.0186 ns | 10 ps |

Each file's `default_max_transition` and every output's `max_capacitance` are the last index of
its tables (`views.liberty.table_range`: the smallest last index over every delay, transition,
setup, hold and mpw table of the file). On the grid "full": 2.5074 ns and 0.3 pF, the kit's own
limits. A file on std or coarse states the smaller range its tables cover (coarse: 0.0186 ns,
one constraint point, and 0.0648 pF), so STA never reads past a table inside the range a file
allows. Below the first index (slews under 0.0186 ns, an ideal clock's 0 among them; loads under
1 fF) STA extrapolates from the first interval: nothing was simulated there.

### Why these points (issue 48)
Up to 36b5a1e the committed files were on the coarse grid and still allowed 2.5074 ns and 0.3 pF:
STA read a 2×2 table far outside its 0.3294 ns / 0.0648 pF and applied the one setup/hold point
(clock slew 0.0186 ns) at every clock slew. Issue 48 measured, at tt: lu_dlat_sg_x1 D
hold_falling rise_constraint 0.110 ns in the file, 0.749 ns at a 2.507 ns clock (the project's
own generator on the kit's 7×7/4×4 grid); lu_icg_x1 EN hold_rising 0.034 ns in the file,
0.446 ns at 2.507 ns; lu_nand2_x1 A→Y at 0.0966 ns, 23.4 fF read 16 % (cell_rise) and 11 %
(cell_fall) fast; lu_icgs's SE with no setup or hold at all.
- **Slews of setup and hold:** a hold grows with the clock slew fastest below 0.3 ns (lu_icg_x1
  EN hold_rising rise_constraint in the typ file, data slew 0.0186 ns: 34.0, 69.2, 102.9 ps at clock slews
  0.0186, 0.0966, 0.174 ns). The kit's CONSTRAINT_4x4 (0.0186, 0.516, 1.263, 2.507) has no
  point between 0.0186 and 0.516 ns, and a line between them reads such a hold short; the 7
  delay slews have three.
- **Loads:** with a slow input a gate's delay rises steeply over its first femtofarads
  (lu_nand2_x1 A→Y cell_rise in the typ file, input 2.5074 ns: 0.117, 0.221, 0.318, 0.511 ns at
  1, 5, 10, 23.4 fF; a line from 1 to 23.4 fF gives 0.187 and 0.275 ns at 5 and 10 fF, 15 % and
  13.5 % short). The kit's first load interval, 1 → 23.4 fF, reads that curve short;
  `tests/test_liberty_arcs.py::test_kit_loads_alone_read_short` removes the 0.005 and 0.01 pF
  columns from a copy of the typ file and finds 16 entries of lu_nand2_x1 off by more than the
  tolerance, all at 3 or 7.5 fF (A→Y cell_rise at 1.8 ns, 7.5 fF: 0.2076 ns read, 0.2472 ns
  fresh, −16 %); the committed file has none (`python` on the tests' functions:
  `test_liberty_regen.cut` to the kit's loads, `off_grid`, `fresh`, `mismatches`).

## The committed files (lib/): all 35 fixed cells at all three corners, grid full
Made whole by one run from scratch (build, kpex extraction, every bench), on a clean clone of
commit 9088a2c (issue 61: the harness's pulses of width 0 mended):
`HOME=<empty> taskset -c 2-7 /usr/bin/time -v make liberty LIBERTY_JOBS=6` (= `python -m
lugate.views.liberty --fresh --grid full --jobs 6 --out build/lib/liberty --work build/liberty
--commit-dir lib`): **2 h 39 min 34 s wall, 56,302 CPU-s** (user 55,175 + system 1,127; built
and extracted in 149 s, characterised in 9359.4 s), while tests of issue 61 ran on cores 0-1 and
the machine's load stood at 8-11. Against the files of 54c2c3d (the run before: 1 h 9 min
56 s, 24,987 CPU-s) 162 lines over the three files changed: the
record's bench.py digest and the digests of the cells whose entries changed; every
min_pulse_width rise_constraint of the flip-flops and active-high latches (0 before; e.g.
lu_dff_sg_x1 CLK at tt 0.1667 ns at 0.0186 ns, 2.053 ns at 2.5074 ns); and
entries of setup or hold tables of lu_dlat_tg_x1, lu_dff_sgb_x1 (ff), lu_dlatn_sg_x1
(ff) and the clock gates' enables, and lu_dff_sgb_x1's Q delay in some entries (which searches
differ from run to run is issue 64's subject, not mended here). About 280 kB
a file. Nothing
is spliced in from other runs, and each file records what it was made from (below).

A run of the same on a clean clone of b215553 (1 h 2 min 42 s, 22,378 CPU-s) gave files that
`tests/test_liberty_arcs.py` failed at the tables' new corners: at ss and 0.3 pF, the second
edge of a combinational run came 0.5 ns + 2 ramps + 15 ns/pF after the first, before a x1
output had reached its rail, so the second edge was measured 19–26 % fast (lu_cinv_x1 A→Y
cell_rise at 0.0186 ns, 0.3 pF: 2.604 ns in that file, 3.218 ns fresh; lu_dlat_sg_x1 D→Q
cell_fall 1.132 / 1.529 ns; lu_icg_x1 CLK→GCLK cell_fall 1.035 / 1.365 ns; lu_dlat_sg_x2,
lu_dlatn_sg_x1, lu_dlatr_sg_x1 likewise). `bench.comb_tables` now waits 100 ns/pF and fails
(SimError) unless the output is within 2 % of VDD of its rail before the second edge; the harness
then gives 3.2184, 1.5288 and 1.3653 ns there (`bench.comb_tables` at ss, 0.0186 ns,
0.18/0.3 pF). That earlier set was never left as the committed one: the files are this run's.

Repeatability: on the coarse grid, four full runs from scratch (clean clones of d9b7090,
0185204, 251f7af and b6110a8) were compared entry by entry, every pair: at most 9 of 6747
entries differed, by at most 8.3e-4 relative (lu_icgs_x2 SE rise_capacitance 0.00242 /
0.002422 pF at tt) and 0.001 absolute (leakage in pW); no pair differed past 1e-4 relative and
1e-5 absolute, the tolerance tests/test_liberty_regen.py uses. The cause is kpex, which numbers
a cell's internal nets differently from run to run, so the solver sees the same circuit in
another order. **Not repeated on the grid full** (one run of it is an hour of six cores): a
constraint search at 2 ps may land one step apart between two runs where a verdict sits on its
edge.

### What the files were before (issue 46)
The files committed up to 6b62e3f were spliced from runs at several commits (their header
comments named them); cells and harness had changed since. Against this run, 215 (typ), 203
(slow) and 226 (fast) entries of 26 cells differ (`views.liberty.differences`, past 1e-4 relative
and 1e-5 absolute), e.g. lu_dff_sgb_x1 D hold_rising fall_constraint 0.003451 → −0.001172 ns
and lu_dlat_sg_x1 D hold_falling rise_constraint 0.110406 → 0.10869 ns. Two faults of the harness were
found by the new independent check of every delay table (tests/test_liberty_arcs.py) and mended
before this run:
- **A combinational arc with several sensitising states took the first state's tables.**
  lu_aoi21_x1 B1→Y (A1, A2 = 00, 01 or 10): the first state (00, both pull-up devices of A on)
  is the fastest, and its cell_rise was 17–36 % short of the slowest state's at the three
  corners, its rise_transition 16–41 % (tt, slew 0.0186 ns, 1 fF: cell_rise 0.0313 ns in the
  table, 0.0473 ns for the slowest state in the independent decks). `bench.comb_tables`
  now runs every sensitising state and writes the largest value of each entry
  (`bench.worst_over_states`), since one table without `when` serves all states.
- **Clock→Q runs stepped at most 10 ps even at light loads.** Q's edge at 1 fF can be as short
  as 12 ps (lu_dlat_tg_x1 at ff), and the 10 ps step measured such edges 15–20 % slow
  (lu_dff_sgb_x1 ff, 1 fF: rise_transition 17.9 ps in the table, 15.2 ps from the independent
  decks and from the harness at a finer step). `bench.ckq_step` now takes a tenth of Q's edge at
  light loads too; clk_to_q of lu_dff_sgb_x1 at ff (`bench.clk_to_q`, coarse grid, ngspice CPU
  time) costs 13.5 instead of 7.4 CPU-s.

### What each file records, and what CI checks
After its first line each file lists, as comments, every input of its numbers: the text of
every lugate module the run imported (lugate.geom left out: it only draws, and the drawing is
recorded as GDS), the deck and Liberty templates, the kit's ngspice folder and standard-cell
netlist (digests), the kpex and ngspice versions, and per cell its GDS, CDL and the digest of its
cell group as written. `python -m lugate.views.liberty --check lib` draws every cell afresh and
names whatever changed since, exit 1 if anything did.

tests/test_liberty_regen.py (in `make test`): the record of each committed file against today's
cells, code, kit and tools; copies with one number changed (issue 46's halved lu_dff_sg_x1
CLK→Q cell_rise, now at the table's last slew and load), a cell group dropped, the record removed
or a digest garbled, and copies of src/ with a deliberate test bug (lu_nand2_x1 drawn 0.84 µm
wide; the harness's OUT_STEPS changed: tests/cases/liberty/) must each be named. lu_dff_sgb_x1
at tt, lu_aoi21_x1 at ss and lu_icgn_x1 at ff are regenerated on the first two values of every
index of the grid full (slews 0.0186, 0.0966 ns; loads 0.001, 0.005 pF; a 2×2 corner of each
setup/hold table) and compared with the committed tables cut to those values: every number
the generator writes at such a point depends on no point after it (a delay entry is one run of
its own; a constraint point searches from a guess drawn from the points before it in both
indices). Checked once outside CI: lu_icgs_x1 at tt regenerated so on a 2×2 cut of a whole
full-grid run gave no entry past 1e-4 / 1e-5. Issue 46's case (tests/fixtures/c-lib-regen/: the
typ file of 6b62e3f) must differ from the regeneration in the four entries the case names
(both cut to the one point they share).

tests/test_liberty_arcs.py (in `make test`): every delay and transition table of every cell at
every corner (27 cells with arcs, 81 cell-corners, both output edges) at its four corners
(0.0186 and 2.5074 ns × 0.001 and 0.3 pF) against a simulation of the test's own: one deck per
arc with a copy of the extracted cell per load, its own input sequence read from the Liberty
groups under test (function, three_state, ff, latch, clock-gate pins, `when`; every sensitising
state of a combinational input, the slowest taken; the clock mux settled first, with a lone
pulse of the other clock that must not reach CLK_OUT; a clock arc's data moved with the fastest
slew, well before the edge), its own sources and .meas lines. It shares with the harness the
extracted netlist and the input edge's shape (the kit inverter's output, `bench.driver_shape`).
A value passes within 10 % of the fresh one, or 2 ps where 10 % is less; the halved delay of
issue 46 fails (only that entry named). The decks step at most 20 ps with trtol 0.25. Issue 48:
every arc of lu_nand2_x1 and lu_dff_sg_x1 at every corner read as STA reads it (bilinear
between the entries, `sta_read`) at 25 points between them (slews 0.05, 0.0966, 0.25, 0.9,
1.8 ns × loads 0.003, 0.0075, 0.0234, 0.05, 0.24 pF) against fresh simulations at those
points, same tolerance; the typ file with lu_nand2_x1's 0.005 and 0.01 pF columns removed must
fail there, at 0.003 and 0.0075 pF only (16 entries at tt); issue 48's 6b62e3f file must fail at
0.0966 ns, 0.0234 pF (cell_rise and cell_fall).

tests/test_liberty_constraints.py (in `make test`, issue 48): setup and hold, both data edges,
of lu_dff_sg_x1 D, lu_dlat_sg_x1 D, lu_icg_x1 EN and lu_icgs_x1 SE at tt, at (data 0.05 ns,
clock 1.8 ns) and (0.05, 0.05), read as STA reads them, against the limit a search of the test's
own finds: decks of 8 copies of the extracted cell, each with the data at its own offset, in
rounds down to 5 ps; its own sequences and verdicts (a flip-flop's or latch's setup: the new
value latched and Q's edge at most 10 % later than with the data far ahead; its hold: Q kept
within 10 % of VDD of its rail; a clock gate opened: GCLK high at the end of the phase, and for a
setup its rise at most 10 % late; closed: GCLK never past VDD/2). The table must lie within
−(10 ps or 5 %) and +(40 ps or 30 %) of the limit. Issue 48's 6b62e3f file fails for
lu_dlat_sg_x1 D and lu_icg_x1 EN holds at the 1.8 ns clock; tables doubled or halved (where the
limit is 0.1 ns or more from 0), lu_icgs_x1's setup and hold swapped, and lu_dff_sg_x1's rise
and fall swapped are named.

tests/test_liberty.py (in `make test`, issue 48): every input a cell latches or samples (from
its function in the catalog: D of the flip-flops and latches, EN of the clock gates, SE of
lu_icgs) has setup_<edge> and hold_<edge> groups against its clock, each with rise_constraint
and fall_constraint, in every file (a copy with one check or one table of it removed names that
pin alone; the 6b62e3f file names the SE pins); every table of every file reaches the file's
default_max_transition and its output's max_capacitance on each slew or load index, and no
slew index has one point (toy files just inside and just past each limit; the 6b62e3f file
names every one of its tables).

Run of the four Liberty test files on these files, at 7867d53: `LUGATE_JOBS=6 taskset -c 2-7
python -m pytest -q tests/test_liberty.py tests/test_liberty_arcs.py
tests/test_liberty_constraints.py tests/test_liberty_regen.py`: 242 passed in 5 min 18 s,
1208 CPU-s with children (test_liberty_arcs 687, test_liberty_constraints 315,
test_liberty_regen 166, test_liberty 41; extractions cached).

**Not checked in CI:** that the other entries and cell-corners regenerate to the same numbers
(CI trusts them as this generator's output for these inputs because every input is in the
record); the delay tables off their four corners except at tt at 7 inner points
(tests/test_liberty_arcs.py, INNER) and for lu_nand2_x1 and lu_dff_sg_x1 off the grid; setup
and hold of the other cells, at ss and ff, and at other points; min_pulse_width at slews other
than the first (every corner) and 0.3294 ns (tt) (tests/test_liberty_mpw.py); internal power at
other slews and loads than its one point, and the clock muxes' at ff and ss
(tests/test_liberty_power.py); the clock muxes' pin capacitance and leakage at ff
(tests/test_liberty_pins.py). What the issue-61 checks find in the files is in the README
("lib/*.lib") and NOT_MET.toml. **Not modelled:** S of lu_gfmux2 (asynchronous by design,
below) and the release of RESET_B of lu_dlatr_sg_x1 (no recovery/removal tables).

## Key figures (`python -m lugate.views.liberty --summary lib`)
| cell | area µm² | leak ff −40 °C pW | leak tt 27 °C pW | leak ss 125 °C pW | tt arc | slew ns | load pF | rise ns | fall ns | tt setup r/f ns | tt hold r/f ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| lu_inv_x1 | 5.44 | 52.3 | 51.3 | 301.9 | A→Y | 0.0966 | 0.0234 | 0.1282 | 0.1188 | – | – |
| lu_inv_x2 | 7.26 | 104.6 | 102.6 | 603.6 | A→Y | 0.0966 | 0.0234 | 0.0894 | 0.0845 | – | – |
| lu_inv_x4 | 10.89 | 209.2 | 205.3 | 1207.2 | A→Y | 0.0966 | 0.0234 | 0.0664 | 0.0637 | – | – |
| lu_nand2_x1 | 7.26 | 86.7 | 62.7 | 309.7 | A→Y | 0.0966 | 0.0234 | 0.1308 | 0.1684 | – | – |
| lu_nor2_x1 | 7.26 | 69.3 | 58.1 | 401.3 | A→Y | 0.0966 | 0.0234 | 0.2057 | 0.1248 | – | – |
| lu_aoi21_x1 | 9.07 | 116.1 | 81.0 | 429.3 | A1→Y | 0.0966 | 0.0234 | 0.2114 | 0.1796 | – | – |
| lu_oai21_x1 | 9.07 | 116.3 | 81.2 | 433.5 | A1→Y | 0.0966 | 0.0234 | 0.2198 | 0.1722 | – | – |
| lu_cinv_x1 | 7.26 | 70.3 | 48.1 | 318.8 | A→Y | 0.0966 | 0.0234 | 0.2341 | 0.1899 | – | – |
| lu_tgate_x1 | 5.44 | – | – | – | – | – | – | – | – | – | – |
| lu_nstack2_x1 | 7.26 | – | – | – | – | – | – | – | – | – | – |
| lu_pstack2_x1 | 7.26 | – | – | – | – | – | – | – | – | – | – |
| lu_dff_sg_x1 | 34.47 | 576.8 | 336.5 | 1689.3 | CLK→Q | 0.0966 | 0.0234 | 0.4197 | 0.2675 | -0.003 / 0.202 | 0.033 / -0.156 |
| lu_dff_sgb_x1 | 41.73 | 918.3 | 500.7 | 2429.4 | CLK→Q | 0.0966 | 0.0234 | 0.4691 | 0.3543 | -0.025 / 0.046 | 0.038 / -0.003 |
| lu_dff_tg_x1 | 34.47 | 447.0 | 265.4 | 1326.0 | CLK→Q | 0.0966 | 0.0234 | 0.3335 | 0.3585 | -0.013 / 0.015 | 0.042 / 0.002 |
| lu_dlat_sg_x1 | 23.59 | 451.2 | 259.4 | 1414.4 | GATE→Q | 0.0966 | 0.0234 | 0.3351 | 0.2198 | 0.001 / 0.042 | 0.107 / 0.020 |
| lu_dlat_sg_x2 | 23.59 | 453.5 | 270.5 | 1457.6 | GATE→Q | 0.0966 | 0.0234 | 0.3292 | 0.2071 | 0.001 / 0.048 | 0.120 / 0.006 |
| lu_dlatn_sg_x1 | 23.59 | 457.7 | 282.7 | 1564.7 | GATE_N→Q | 0.0966 | 0.0234 | 0.3361 | 0.2820 | 0.101 / 0.003 | -0.001 / 0.070 |
| lu_dlatr_sg_x1 | 27.22 | 608.6 | 381.1 | 2200.0 | GATE→Q | 0.0966 | 0.0234 | 0.3368 | 0.2494 | -0.016 / 0.056 | 0.130 / -0.019 |
| lu_dlat_tg_x1 | 18.14 | 237.2 | 145.0 | 725.5 | GATE→Q | 0.0966 | 0.0234 | 0.2594 | 0.2004 | 0.052 / 0.048 | -0.030 / -0.038 |
| lu_icg_x1 | 29.03 | 633.5 | 321.7 | 1589.0 | CLK→GCLK | 0.0966 | 0.0234 | 0.2761 | 0.2250 | 0.015 / -0.002 | 0.034 / 0.024 |
| lu_icg_x2 | 34.47 | 964.1 | 445.1 | 2096.0 | CLK→GCLK | 0.0966 | 0.0234 | 0.2242 | 0.2090 | 0.025 / 0.010 | 0.043 / 0.029 |
| lu_icg_x4 | 36.29 | 1200.2 | 632.6 | 3395.9 | CLK→GCLK | 0.0966 | 0.0234 | 0.3194 | 0.3052 | -0.008 / -0.056 | 0.044 / 0.069 |
| lu_icgs_x1 | 27.22 | 655.8 | 350.5 | 1738.3 | CLK→GCLK | 0.0966 | 0.0234 | 0.2016 | 0.1772 | 0.139 / 0.088 | -0.086 / -0.074 |
| lu_icgs_x2 | 29.03 | 882.9 | 463.1 | 2166.1 | CLK→GCLK | 0.0966 | 0.0234 | 0.1832 | 0.1538 | 0.152 / 0.090 | -0.089 / -0.075 |
| lu_icgn_x1 | 23.59 | 348.7 | 234.8 | 1393.9 | CLK→GCLK | 0.0966 | 0.0234 | 0.1739 | 0.2195 | 0.067 / -0.001 | -0.025 / 0.022 |
| lu_dgff_x1 | 72.58 | 1592.4 | 853.0 | 4062.7 | CLK→Q | 0.0966 | 0.0234 | 0.4876 | 0.5021 | 0.138 / 0.095 | 0.191 / 0.152 |
| lu_gfmux2_x1 | 134.27 | 2404.0 | 1324.2 | 6622.6 | CLK0→CLK_OUT | 0.0966 | 0.0234 | 0.3465 | 0.3559 | – | – |
| lu_gfmux2_x2 | 132.45 | 2621.1 | 1433.0 | 7158.4 | CLK0→CLK_OUT | 0.0966 | 0.0234 | 0.3333 | 0.3609 | – | – |
| lu_tiehi | 5.44 | 112.8 | 28.0 | 6.4 | – | – | – | – | – | – | – |
| lu_tielo | 5.44 | 112.8 | 28.0 | 6.4 | – | – | – | – | – | – | – |
| lu_fill_x1 | 1.81 | – | – | – | – | – | – | – | – | – | – |
| lu_fill_x2 | 3.63 | – | – | – | – | – | – | – | – | – | – |
| lu_fill_x4 | 7.26 | – | – | – | – | – | – | – | – | – | – |
| lu_fill_x8 | 14.52 | – | – | – | – | – | – | – | – | – | – |
| lu_inv_tap_x1 | 9.07 | 52.3 | 51.3 | 301.9 | A→Y | 0.0966 | 0.0234 | 0.1282 | 0.1188 | – | – |

## Leakage and temperature
The three files are three processes and supplies as well as three temperatures. A tie cell has no
off transistor: its leakage is gate tunnelling, which follows supply and process, so it falls from
file to file (ours 112.8 / 28.0 / 6.4 pW ff/tt/ss; the kit's own sg13g2_tiehi 230.9 / 58.1 /
14.3 pW). At one process and supply (tt 1.20 V) lu_tiehi's leakage rises with temperature
(test_leakage_rises_with_temperature asserts it). tests/test_liberty.py therefore checks
(a) each file's cell_leakage_power against a fresh .op of the same extracted cell at that file's
corner (lu_nand2_x1, lu_tiehi, lu_dff_sg_x1, 2 %), (b) −40 < 27 < 125 °C at tt 1.20 V for every
forced state of those cells, and (c) the planted fault (the 125 °C file with the 27 °C values)
fails (a).

## Other checks (tests/test_liberty.py, in `make test`)
liberty-parser read-back with every cell, OpenSTA `read_liberty` (no Error/Warning, cell count),
yosys `read_liberty -lib`, yosys `clockgate -liberty` picks an lu_icg, leakage (above), the clock
mux's model, dont_use of the reference designs.

The coarse grid's setup/hold and delay optimism (issue 48) is mended above: the committed files are on
the grid full and state the range their tables cover.

## lu_gfmux2_x1 / _x2 (glitch-free clock mux)
Characterised with the other cells (the run above). Kind "clkmux" in views/liberty_char.py
(benches `mux_tables`, `mux_caps`, `mux_leakage`, `mux_energy`), views/liberty.py (`_mux_view`,
the cell comment `MUX_COMMENT`).

What is modelled, and why:
- **Settled cell only.** The mux has no reset and its select goes through synchronisers, so every
  bench first runs both clocks 4 cycles with S held (periods 2.0 / 2.6 ns), parks them low and
  checks the cell has settled: a lone pulse of the unselected clock must stay below 10 % VDD at
  CLK_OUT, the selected clock's last pulse must pass VDD/2. A bench that fails this raises.
- **CLK0 → CLK_OUT (when "!S"), CLK1 → CLK_OUT (when "S")**, positive_unate, combinational, on
  the combinational grid (full, 7×9, here), driver-shaped edges of the kit inv_1 as every bench,
  the unselected clock parked low. OpenSTA (3.1) propagates both clocks through the cell, and
  `set_case_analysis 0|1` on S disables the other clock's arc through its `when` (checked with a
  mux + lu_dff_sg_x1 netlist: `report_disabled_edges` lists `m CLK1 CLK_OUT when: S constant S=0`).
- **S: capacitance only, no timing arc.** S is asynchronous by design (two-stage synchroniser
  per side); a setup/hold check against CLK0/CLK1 would flag every asynchronous S, and the
  harness's constraint criterion (push-out of an output's clock-to-Q) has nothing to observe:
  the sampled value stays inside the cell for one more phase and then only gates the next pulse.
  Not measured, so not written; said in the cell's comment.
- **Leakage** in the 8 settled states (S, CLK0, CLK1) by .op from the state a transient wrote;
  the .op must keep CLK_OUT and every gate output (node on both an nmos and a pmos diffusion)
  within 10 % VDD of the transient's value.
- **Internal power** per cycle (bench.energy's slew and 1 fF load, period 2 ns, leakage × period
  included): CLK_OUT related to the selected clock (when S selects it; C·VDD² of the load taken
  off), and input-pin power of the unselected clock (its synchroniser only).
- **dont_use**: the function "(CLK0 & !S) | (CLK1 & S)" is the settled mux only; synthesis must not
  map logic multiplexers onto it. Instantiate it by hand.

Figures (`python -m lugate.views.liberty --mux-summary lib`):

| cell | corner | arc | rise / fall ns, slew 0.0186 ns, load 0.001 pF | rise / fall ns, slew 2.5074, load 0.3 | rise / fall transition ns, slew 0.0186, load 0.3 | C CLK0 / CLK1 / S fF | leakage pW min–max (cell) | internal power fJ per cycle, selected / unselected clock |
|---|---|---|---|---|---|---|---|---|
| lu_gfmux2_x1 | ff | CLK0→CLK_OUT (!S) | 0.1568 / 0.1641 | 1.0285 / 0.9445 | 0.7750 / 0.6180 | 6.72 / 6.72 / 8.61 | 2286–2555 (2404) | 139.7 / 29.1 |
| lu_gfmux2_x1 | ff | CLK1→CLK_OUT (S) | 0.1523 / 0.1607 | 1.0215 / 0.9425 | 0.7749 / 0.6180 | 6.72 / 6.72 / 8.61 | 2286–2555 (2404) | 136.6 / 29.7 |
| lu_gfmux2_x2 | ff | CLK0→CLK_OUT (!S) | 0.1664 / 0.1805 | 0.8105 / 0.7675 | 0.3909 / 0.3150 | 6.72 / 6.71 / 7.55 | 2443–2826 (2621) | 157.5 / 31.4 |
| lu_gfmux2_x2 | ff | CLK1→CLK_OUT (S) | 0.1601 / 0.1753 | 0.8005 / 0.7645 | 0.3907 / 0.3149 | 6.72 / 6.71 / 7.55 | 2443–2826 (2621) | 154.6 / 31.2 |
| lu_gfmux2_x1 | tt | CLK0→CLK_OUT (!S) | 0.2352 / 0.2497 | 1.5595 / 1.4105 | 1.2108 / 0.9043 | 6.00 / 5.99 / 7.83 | 1263–1372 (1324) | 110.8 / 23.6 |
| lu_gfmux2_x1 | tt | CLK1→CLK_OUT (S) | 0.2290 / 0.2440 | 1.5505 / 1.4045 | 1.2106 / 0.9043 | 6.00 / 5.99 / 7.83 | 1263–1372 (1324) | 108.4 / 24.1 |
| lu_gfmux2_x2 | tt | CLK0→CLK_OUT (!S) | 0.2492 / 0.2751 | 1.2015 / 1.1425 | 0.6102 / 0.4616 | 5.92 / 5.92 / 6.84 | 1346–1503 (1433) | 124.7 / 25.6 |
| lu_gfmux2_x2 | tt | CLK1→CLK_OUT (S) | 0.2397 / 0.2665 | 1.1885 / 1.1345 | 0.6100 / 0.4616 | 5.92 / 5.92 / 6.84 | 1346–1503 (1433) | 122.6 / 25.4 |
| lu_gfmux2_x1 | ss | CLK0→CLK_OUT (!S) | 0.3719 / 0.3893 | 2.3645 / 2.1905 | 1.8693 / 1.4967 | 5.48 / 5.48 / 7.27 | 6407–6774 (6623) | 87.8 / 18.9 |
| lu_gfmux2_x1 | ss | CLK1→CLK_OUT (S) | 0.3623 / 0.3801 | 2.3515 / 2.1785 | 1.8688 / 1.4967 | 5.48 / 5.48 / 7.27 | 6407–6774 (6623) | 85.9 / 19.3 |
| lu_gfmux2_x2 | ss | CLK0→CLK_OUT (!S) | 0.3949 / 0.4273 | 1.7925 / 1.7265 | 0.9423 / 0.7629 | 5.36 / 5.35 / 6.35 | 6973–7423 (7158) | 98.7 / 20.6 |
| lu_gfmux2_x2 | ss | CLK1→CLK_OUT (S) | 0.3799 / 0.4133 | 1.7735 / 1.7105 | 0.9419 / 0.7628 | 5.36 / 5.35 / 6.35 | 6973–7423 (7158) | 97.0 / 20.5 |

Both arcs of both cells at every corner are re-simulated at their tables' four corners by
tests/test_liberty_arcs.py (the settled cell; see above).

Machine note: ngspice runs 2 OpenMP threads whatever OMP_NUM_THREADS says; with the default
(spinning) wait policy two decks on 2 cores took > 100 s each instead of 8 s. flows/ngspice.py now
sets OMP_WAIT_POLICY=PASSIVE for every deck.
