# lugate

```
make          # builds the library: every fixed cell's GDS and reference CDL into build/lib, and fails if one equals a kit cell
make test     # runs the tests (kit DRC, LVS, characterisation calibration included)
make datasheets  # one HTML page per cell (+ index.html) in build/datasheets, from lib/*.lib and the kit Liberty
```

Both create the Python 3.12 venv (`.venv`) on first use and install what the project imports.
Python 3.12 is found without HOME or PYENV_ROOT (`mk/find-python312`: `$PY312`, pyenv's 3.12 under
`$PYENV_ROOT` or under the pyenv on PATH, `python3.12` on PATH, `~/.pyenv`; it says where it looked
when it finds none). The kit is read from `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`); the kit's own
DRC/LVS runners run under `$PYTHON_EXE`.

`make test` first runs `make tools` (`python -m lugate.tools --install`): every external program
the tests call (ngspice, klayout, kpex, magic, openroad, sta, yosys, iverilog, vvp, make, git,
`$PYTHON_EXE` with klayout, the kit, OpenROAD-flow-scripts at `$FLOW_HOME`) is run for its version;
what is missing and packaged by Debian is installed with apt-get, anything else fails the run by
name. No test is skipped. `LUGATE_JOBS` (default `nproc`) caps every pool; each ngspice run is
single-threaded (`set num_threads=1` in its .spiceinit).

Figures not yet met are in one list, `NOT_MET.toml` (figure, target, measured, test). A check
with a target goes through `lugate.notmet.check`: a miss passes only while its row is there, and
a met figure fails until its row is removed. `.ci/run` prints the list at the end of every run;
`make release` (tag `v<version>`) refuses while it holds a row.

lugate is a Python package of KLayout PCells for IHP SG13G2: digital primitives, and the latches,
flip-flops, clock gates and clock muxes built from them, in the kit's 3.78 µm rows
(sg13g2_stdcell's template, measured from the kit, not assumed).

## Use

```python
import klayout.db as kdb
import lugate                      # registers the KLayout library "lugate"

ly = kdb.Layout()
inv = lugate.create(ly, "lu_inv", {"fingers": 2, "wn": "0.74u", "wp": "1.12u"})  # raises on bad input
nand = ly.create_cell("lu_nand2", "lugate", {})                                   # plain KLayout API
```

`make klayout` opens the KLayout application with the library loaded (library browser → lugate).

## Cells (foundation)

| PCell | parameters | fixed cells |
|---|---|---|
| lu_inv | wn, wp, l, fingers | lu_inv_x1, lu_inv_x2, lu_inv_x4 |
| lu_nand2, lu_nor2, lu_aoi21, lu_oai21 | wn, wp, l | lu_nand2_x1, lu_nor2_x1, lu_aoi21_x1, lu_oai21_x1 |
| lu_cinv (C2MOS inverter, CLK/CLKB) | wn, wp, l | lu_cinv_x1 |
| lu_tgate (transmission gate, CLK/CLKB) | wn, wp, l | lu_tgate_x1 |
| lu_mos_stack | type (nmos/pmos), connection (series/parallel), n, fingers, w, l | lu_nstack2_x1, lu_pstack2_x1 |

Site counts below are the cells' prBoundary widths as reports/sequential.md and reports/clockgates.md
measure them; reports/primitives.md predates the gate-order search (`make report-primitives`
regenerates it). reports/sequential.md and reports/clock_slew.md predate issue 14's redesign of
lu_dff_sg_x1 and the NOR latches (`make char-seq-corners`, `make char-clkslew` regenerate them);
the redesigned cells' figures are in reports/flipflops.md, reports/glitch_study.md and the targets
test (sites of the redesigned latches: prBoundary, `tests/test_targets.py::test_area`).

Sequential cells (issue 4), fixed PCells built from gate-level designs (`cells/seq_designs.py`)
laid out by the composite engine and routed in-cell (Metal1–Metal3):

| cell | what | sites (kit) |
|---|---|---|
| lu_dff_sg_x1 | CS²FF, the thesis flip-flop: 5 NOR2 + 2 INV, 24 T, rising edge, Q only; since issue 14 in gate order "ck2" (the slave's feedback NOR reset by CK2, so CLK drives one inverter) with skewed sizes: no output glitch (reports/glitch_study.md) | 19 (dfrbp_1: 29) |
| lu_dlat_sg_x1, lu_dlat_sg_x2 | NOR-style static latch, transparent while GATE = 1, 16 T (feedback NOR reset by G2 = INV(GB): GATE drives one inverter) | 13 (dlhq_1: 17) |
| lu_dlatn_sg_x1 | the CS²FF master alone, transparent while GATE_N = 0, 16 T | 13 |
| lu_dlatr_sg_x1 | lu_dlat_sg with active-low RESET_B, 18 T | 15 (dlhrq_1: 15) |
| lu_dlat_tg_x1 | transmission-gate latch (reference; dont_use in the Liberty) | 10 |
| lu_dff_sgb_x1 | CS²FF with an AOI21 slave feedback (slow-clock safe, reports/clock_slew.md) and a buffered Q, 30 T | 23 |
| lu_dff_tg_x1 | transmission-gate master-slave flip-flop (reference; dont_use in the Liberty) | 19 |

Synthesis maps registers to `seq_designs.MAPPED_FF` (lu_dff_sg_x1); the cells of
`seq_designs.DONT_USE` are `dont_use` in the Liberty, each with its reason in a comment beside it.
Every flip-flop and latch passes the output-glitch bench extracted (`make glitch`); the targets
against dfrbp_1 / dlhq_1 that are not met yet are rows of NOT_MET.toml.

Clock gates (issue 5), from `cells/cg_designs.py`, static gates only (NOR/AOI latch, the latch's
feedback NOR doubling as the AND gate; lu_icgs: OAI/NAND latch, its feedback NAND the AND gate);
benches in `char/cg_bench.py`:

| cell | what | sites (kit) |
|---|---|---|
| lu_icg_x1, _x2, _x4 | rising-edge clock gate (CLK, EN, GCLK), 20 T at x1; the latch feedback is an internal NOR, GCLK its own NOR (a loaded GCLK as feedback lost the enable at 40–65 fF) | 16 / 19 / 20 (lgcp_1: 15) |
| lu_icgs_x1, _x2 | the same with test enable SE (EN \| SE): OAI21/NAND2 latch (feedback NAND one gate after CLK), GCLK = INV(NAND(CLK, latched enable)), 20 / 22 T (slgcp_1: 22 T) | 15 / 16 (slgcp_1: 17) |
| lu_icgn_x1 | falling-edge clock gate, GCLK high while closed | 13 |
| lu_dgff_x1 | flip-flop that gates its own clock while D = Q (XOR + lu_icg + CS²FF) | 40 |
| lu_gfmux2_x1, _x2 | glitch-free 2:1 clock mux (88 / 90 T; Liberty: CLK0/CLK1→CLK_OUT arcs of the settled cell, S capacitance only, dont_use: instantiate by hand), laid out in three separately routed parts — side 0, the middle (S inverter, output NOR + driver), side 0 mirrored as side 1 — joined on Metal2/Metal3 (`cells/hier.py`) | 74 / 73 |

Physical cells (issue 6): lu_tiehi, lu_tielo, lu_fill_x1/_x2/_x4/_x8 and lu_inv_tap_x1
(`cells/physical.py`, tap policy in its docstring). Views: `make views` writes LEF and Verilog
(`views/lef.py`, `views/verilog.py`) into build/lib.

Widths and lengths are text with a unit (`"0.74u"`, `"740n"`; a bare number is µm) on the 5 nm
grid. An illegal value raises `lugate.errors.ParamError` naming the parameter and the rule, and
nothing is placed.

## How it is built

- `src/lugate/tech/rules.py` — the one rule table, read from the kit deck
  (`sg13g2_tech_default.json`, and `sg13g2_maximal.drc` for rules written only there), under the
  deck's names, in integer dbu. `tests/test_rules.py` checks every used rule against the deck.
- `src/lugate/tech/template.json` — the row template, measured from all 84 kit cells by
  `make template` (`lugate.tech.measure_template`); `tests/test_template.py` re-measures and compares.
- `src/lugate/geom/` — the column-plan engine: one plan per cell draws the layout. A sequential
  or clock cell tries its candidate placements (searched gate orders, then the design's own
  order; `cells/sequential.py`) until one routes in-cell; a searched placement is passed over
  when its route leaves a signal pin without a kit Via1 site for the block router
  (`geom/pin_access.access`, the check `tests/test_views_lef.py` holds every cell to).
- `src/lugate/views/cdl.py` — each cell's schematic (build/lib/*.cdl, the reference of every
  LVS), written from what the cell is meant to be, never from its plan or drawing: a primitive
  from its family's gate in the gate table (`seq_designs._devices`, which states each series
  stack's order), a tie or tapped inverter from the devices its spec names, a sequential or clock
  cell from its gate-level design (`seq_designs`, `cg_designs`). Where the placement drew a gate
  with its symmetric inputs exchanged (the series stack in the other order), the design says so
  in `LAYOUT_SWAPS`; that table was written once by reading the stacks of each layout as built at
  the issue-44 commit and is kept by hand: a layout whose stacks differ from it fails LVS.
  LVS (`flows/lvs.py`) then holds each layout to its schematic with the kit deck, and adds what
  the deck leaves to the setup: every pin pair must join equal names (the deck pairs pins by
  connectivity, so D and CLK exchanged on every device line would otherwise match), and the
  schematic's .SUBCKT line must list the ports in the library's order (`views.cdl.pin_order`).
  What LVS cannot see: a fault in a gate-level design itself is in its schematic too (e.g.
  lu_dlat_tg_x1's input gate with CLK and CLKB exchanged in `seq_designs`); the check against
  that is the Verilog model against the extracted SPICE (`tests/test_views_verilog_spice.py`),
  and a design fault that keeps each cell's function (a wrong internal net that costs only
  margin) is caught by neither, only by the benches' figures.
- `src/lugate/cells/routes/*.route` — the in-cell router's result for each sequential and clock
  cell, frozen like the template: `make routes` runs the router's whole search on every library
  cell and writes, per routed drawing, the metal and the pass that drew it (pad mode, profile,
  rip-ups, net order), or `fail` for a candidate placement it could not route
  (`lugate.geom.route_store`; a cell that does not route is named with its parameter and rule,
  its file left as it was, and the run exits non-zero). A drawing replays its frozen metal only
  when its key matches: the key hashes the unrouted drawing and the router itself (the text of
  `geom/route.py` and the kit deck's rule values), so any design, size, primitive, template,
  router or deck change routes afresh and fails `tests/test_routes.py` until `make routes` is run.
  `tests/test_routes.py` runs, in CI, the whole search afresh for the ten cells whose search
  costs under 20 CPU-s (lu_dff_sg_x1, the five latches, lu_icg_x1/_x2, lu_icgs_x1/_x2) and
  compares the files byte for byte; for every library cell it runs each key's recorded pass
  again on the drawing the current source makes and compares the metal box for box. **Not
  checked in CI:** for lu_dff_sgb_x1, lu_dff_tg_x1, lu_dgff_x1, lu_icg_x4, lu_icgn_x1 and
  lu_gfmux2_x1/_x2 the passes the search tried before the recorded one, and its `fail`
  records, are re-run only by `make routes` (257 to 711 CPU-s a cell; the whole run 2851
  CPU-s, 12 min 1 s on 7 cores: `taskset -c 0-6 python -m lugate.geom.route_store --write
  --jobs 7` at commit 066e459; a second run on a clean clone of 066e459 rewrote all 17 files
  byte for byte; lu_icg_x4 re-run after the pin-access rule below: 453 CPU-s): CI trusts them
  as this router's output for this drawing because both are in the key. A stale `fail` record
  is therefore not found in CI for those seven cells.
  The kit DRC/LVS tests sign off the replayed metal.
- `lib/*.lib` — the three Liberty files (ff −40 °C 1.32 V, tt 27 °C 1.20 V, ss 125 °C 1.08 V),
  written whole by one run of `make liberty` (every cell built, extracted and characterised from
  scratch; nothing is spliced in from other runs), on the grid "full"
  (`views.liberty_char.GRIDS`): delay and transition tables over the kit's 7 slews (0.0186 to
  2.5074 ns) × 9 loads (the kit's 7, 0.001 to 0.3 pF, and 0.005 and 0.01 pF, where a slow
  input's delay bends most); setup and hold tables over 7 data × 7 clock slews (the kit's 7);
  min_pulse_width over the 7 clock slews. **The range the files are right in:** each file's
  `default_max_transition` (2.5074 ns) and `max_capacitance` (0.3 pF) are its tables' last index
  (`views.liberty.table_range`), so STA never reads past a table inside the range the file allows
  (`tests/test_liberty.py` checks every table of every file against them). Below the first
  index (slews under 0.0186 ns, such as an ideal clock's 0, or loads under 1 fF) STA extrapolates
  from the first interval, where nothing was simulated. Every input a cell latches or samples has
  setup and hold tables against its clock in every file: D of every flip-flop and latch, EN of
  every clock gate and SE of lu_icgs_x1/_x2 (`tests/test_liberty.py`, from the cells' functions in
  the catalog). **Not timed:** S of lu_gfmux2_x1/_x2 (asynchronous by design: each side takes it
  through its own synchroniser; the cell's comment says so), and the release of RESET_B of
  lu_dlatr_sg_x1 against GATE (no recovery/removal tables: STA does not check it).
  Each file starts with the
  record of what its numbers were made from: the text of every lugate module the run imported
  (lugate.geom left out: it only draws, and the drawing is recorded as GDS), the deck and Liberty
  templates, the kit's ngspice folder and standard-cell netlist, the kpex and ngspice versions,
  and per cell its GDS, its CDL and a digest of its cell group as written.
  `python -m lugate.views.liberty --check lib` draws every cell afresh and names whatever has
  changed since (a cell, a harness or template edit, a hand-edited number); it exits 1, and
  `tests/test_liberty_regen.py` fails, until `make liberty` is run again. In CI:
  three cell-corners (lu_dff_sgb_x1 tt, lu_aoi21_x1 ss, lu_icgn_x1 ff) regenerated on the first
  two values of every index and compared with the committed entries there (within 1e-4
  relative and 1e-5 absolute, because kpex numbers a cell's internal nets differently from run
  to run); every delay and transition table of every cell at every corner re-simulated at its
  four corners with decks and measurements of its own (`tests/test_liberty_arcs.py`, within 10 %
  or 2 ps), and at tt at 7 points inside each table, one in every inner load column and slew row
  (`INNER`: slew index 1–5, load index 1–7 on a diagonal; a deck per copy); the tables of
  lu_nand2_x1 and lu_dff_sg_x1 read as STA reads them at 25 points
  between the entries (slews 0.05 to 1.8 ns, loads 0.003 to 0.24 pF) at every corner, against
  fresh simulations at those points (same tolerance); setup and hold of lu_dff_sg_x1 D,
  lu_dlat_sg_x1 D, lu_icg_x1 EN and lu_icgs_x1 SE, both data edges, at tt, with a 1.8 ns and a
  0.05 ns clock, against the limit a search of the test's own finds
  (`tests/test_liberty_constraints.py`: the table at most the larger of 10 ps and 5 % below it
  and of 40 ps and 30 % above it); every min_pulse_width entry (the high and the low pulse of
  every flip-flop's clock, the open pulse of every latch's enable) at the first clock slew at
  every corner and at 0.3294 ns at tt, against pulses of the test's own sequences
  (`tests/test_liberty_mpw.py`: a pulse 10 ps or 5 % wider than the entry must pass both data
  values into Q within 10 % of its delay with a long pulse, one 40 ps or 30 % narrower must not;
  `python tests/test_liberty_mpw.py --lib FILE --corner tt --cell lu_dff_sg_x1` checks one
  cell of one file by hand); every internal_power entry against the energy of its events in a
  simulation of the test's own, every cell at tt and all but the clock muxes at ff and ss
  (`tests/test_liberty_power.py`, within 10 % or 0.25 fJ, per entry and sensitising or stored
  state); every pin's capacitance, rise_capacitance and fall_capacitance, every leakage_power
  state and every cell_leakage_power, every cell at every corner but the clock muxes at ff
  (`tests/test_liberty_pins.py`, within 5 % or 0.02 fF, 5 % or 0.1 pW; stored states written
  by clock edges before the measurement). **What these checks find in the files** (rows of
  NOT_MET.toml, reported at the end of every CI run):
  every min_pulse_width entry passes (the high pulses were 0 until issue 61: the
  harness's wave put a falling edge at the time of a rising one before it, so a pulse of width 0
  was a clock that rose and stayed, and the search stopped there; `bench.Wave` now keeps its
  edges in time order and a width of 0 that passes is an error). **Internal power** (rows
  `<cell>.internal_power`): the clock pin's entry of lu_dff_sg_x1, lu_dff_sgb_x1, lu_dlat_sg_x1,
  lu_dlat_sg_x2, lu_dlatn_sg_x1, lu_dlatr_sg_x1 and lu_dlat_tg_x1 is the energy of a cycle with
  D = Q = 0, and these cells' clock energy depends on the value held (lu_dff_sg_x1 at tt: 108.8 fJ
  per two cycles with D = 0, 35.1 fJ with D = 1), so with D = 1 the file gives 2–3 times the
  energy (lu_dlat_tg_x1: 18 %), and their Q entries, made against the D = 0 cycle, miss the
  energy a moving D adds; the entries have no `when` to tell the states apart. lu_aoi21_x1 and
  lu_oai21_x1 B1: the entry is the energy in the first sensitising state; in the others the
  cell takes 28–30 % more (aoi21, A1=1 A2=0: 14.51 fJ against 11.13 fJ at tt) or 27–28 % less
  (oai21, A1=1: 11.3 fJ against 15.77 fJ at tt). rise_power = fall_power
  everywhere: each is half the energy of a cycle, not that of its own edge (lu_inv_x1 at tt:
  −1.37 fJ on the output's fall, +4.69 fJ on its rise beyond C·VDD², 1.66 fJ each in the file;
  `tests/test_liberty_power.py` writes every edge's energy to build/tests/liberty_power/tt.tsv),
  so STA's power of a single edge is not the cell's. **Pin capacitance** (rows `<cell>.pins`):
  EN of lu_icg_x1 and lu_icgn_x1 (every corner), lu_icg_x2 (tt) and lu_icg_x4 (ss), and GATE of
  lu_dlat_tg_x1 (ss), by 9–21 %: the harness measures them without writing the latch's stored
  value first, so the simulator's starting point decides it, and an output that moves during
  the measured edge adds its charge. Leakage: every entry within 5 %. Not simulated (rows
  `<cell>.pins.corners`, `<cell>.internal_power.corners`): the clock muxes' pins at ff and their
  power at ff and ss, for the tests' CPU.
  **Not checked in CI:** that the other entries and cell-corners regenerate to the same numbers
  (CI trusts them as this generator's output for these inputs because every input is in the
  record); the delay and transition entries off the four corners and the 7 inner points (at
  ff and ss: off the four corners); setup and hold of the other cells, at the other corners and
  points; min_pulse_width at the other slews; power at other slews and loads than the one point
  the entries stand for (0.0966 ns, 1 fF), and a swap of rise_power and fall_power (they are
  equal in these files: each is half the energy of a cycle, not that of its edge); the clock
  muxes' power at ff and ss and their pins at ff. The leakage check of `tests/test_liberty.py`
  (three cells) uses the harness's own bench. The committed files: `make liberty` on a clean clone of
  9088a2c, 2 h 39 min 34 s on 6 cores, 56,302 CPU-s (`taskset -c 2-7 /usr/bin/time -v make liberty
  LIBERTY_JOBS=6`; reports/liberty.md).
- `lib/lugate.lef` — the combined LEF of every cell, written by `make lef` from the layouts;
  `tests/test_views_lef.py` writes it afresh and requires the committed file byte for byte.
- `lib/pin_access.json` — OpenROAD's pin-access verdict (`pin_access`, the detailed router's
  DRT-0073) on every cell of `lib/lugate.lef` at all 8 row x 7 column track phases of the
  platform, written by `make pin-access` (`lugate.flows.pin_access --write-record`; on the LEF of
  this commit 3476 CPU-s, 9 min 47 s on 6 cores, no pin without access). It records a digest of
  each MACRO, of the rest of the LEF, of the platform's tech and cell LEFs and of the module, and
  OpenROAD's version; `tests/test_views_lef.py` fails on any of them changed, reads the verdict
  from the record, and runs OpenROAD itself on four fixed cells (lu_dff_tg_x1, lu_dlat_tg_x1,
  lu_aoi21_x1, lu_inv_x1), whose verdict must be the record's. **Not run in CI:** OpenROAD on
  the other 27 cells; the three composite cells (lu_gfmux2_x1/_x2, lu_dgff_x1) alone cost 78 %
  of a full run (reports/ci_time.md). A changed cell fails CI until `make pin-access` is run.
- `src/lugate/flows/` — wrappers around the kit's run_drc.py / run_lvs.py (batched; LVS verdict read
  from the .lvsdb) and klayout-pex.
- `src/lugate/kit_xor.py` — no cell is a copy of a kit cell: `make` ends with `python -m
  lugate.kit_xor build/lib`, which XORs Activ (1/0), GatPoly (5/0) and Metal1 (8/0) of every
  built cell (and of any other cell in its GDS) with every cell of the kit's GDS (`libs.ref/*/gds/*.gds`: sg13g2_stdcell, sg13g2_io,
  sg13g2_pr, the SRAM macros; sub-cells too) whose box around those layers has the same size,
  in all eight orientations, the boxes laid on each other; a cell whose three XORs are all empty
  fails `make`, and a file, cell or layer it cannot read fails it too (exit 2). It prints each
  cell's closest kit cell and the three XOR areas left (`make` on clean clones of c8d29dd and
  2a0fdd5, the same table):
  the least in all is lu_fill_x1 against sg13g2_fill_1 (R0: Activ 0.1408, GatPoly 0.2432,
  Metal1 0 µm²: the same rails; lu_fill_x2/_x4/_x8 likewise against sg13g2_fill_2/4/8), and of
  the logic cells lu_inv_x1 against sg13g2_inv_1 (R0: 0.1716, 0.1128, 0.5606 µm²). What it does
  not find: a cell that holds a kit cell's shapes, drawn in it rather than placed as a
  sub-cell, together with more of the three layers, or differs from one by any shape on them;
  equal means equal. `tests/test_kit_xor.py` runs it on the built
  library and on a copy of src/ with a deliberate test-bug patch that builds lu_nand2_x1 as the
  kit's sg13g2_nand2_1 renamed (it must fail, naming that cell only), on kit cells copied moved,
  mirrored or rotated, split over sub-cells, as a sub-cell inside a cell that is not equal, cut
  into other polygons and at another database unit (each found), on a copy with 1 nm² more on one layer (not equal, for each layer), and checks
  the XOR areas it prints against KLayout's DRC engine (tests/cases/kit_xor/xor_area.drc).
- `src/lugate/char/` — ngspice characterisation benches. `char/activity.py` (energy per clock cycle
  at a counted data activity, CLK-pin capacitance) writes its own decks and shares no measuring
  code with `char/bench.py`; `tests/test_seq_energy.py` checks each against the other.

## Tests and reports

`make test` runs, with nothing skipped: the tool check; the rule table against the deck; the
template re-measured; bad-parameter errors; a sweep of 204 primitive instances through one kit DRC
run (`--no_density`, full deck) and one kit LVS run against each instance's schematic; abutment
rows; the sequential and clock cells' DRC/LVS/abutment sign-off; the XOR with the kit's cells
(`tests/test_kit_xor.py`, below); planted faults (a poly space
5 nm below Gat.b, a changed device width) that the checks must catch (a fault planted in the
project's code is a deliberate test-bug patch in tests/cases/ that the test applies to a copy;
`tests/test_no_fault_switch.py` searches the product, src/, block/, mk/ and the Makefile, for a
switch that would plant one: fault words in code outside comments and docstrings, and plusargs,
Verilog defines and environment variables outside its fixed lists); the LVS damages
(`tests/test_lvs_schematic.py`: issue 44's lu_dff_sg_x1 netlists with D and CLK exchanged on the
device lines and in the .SUBCKT line, the same remade on a primitive, a latch, a clock gate and
the clock mux, one device's W or L 5 nm and 1 nm off, a series stack in the other order, and
lu_aoi21 drawn from a copy of its plan with the A1 and B1 gate columns exchanged, each of which
must fail while the intact copies in the same run match); the characterisation calibration on kit cells; the sequential cells
extracted at tt 27 °C and ss 125 °C; every flip-flop and latch, extracted, on the output-glitch
bench (`tests/test_seq_glitch.py`, `lugate.char.glitch`: Q within 10 % of VDD of its rail on every
clock edge that must keep it, at tt 27, ss 125, ff −40, tt −40 and tt 125 °C, clock slews from the
Liberty's fastest index to its max_transition, lightest load and max_capacitance (those runs
step at most 100 ps, the lightest-load ones 10 ps; reports/ci_time.md); the thesis
designs as planted copies that must fail); every clock-gate drive on the glitch bench and the clock mux
on the mux bench; the clock-gate EN setup/hold searches on serial decks against the legacy
one-deck-per-offset path (`tests/test_icg_serial.py`); the serial characterisation decks against
one deck per simulation and the legacy searches (`tests/test_char_serial.py`); the speed goals
read from reports/bench_char.md through NOT_MET.toml (`tests/test_speed_targets.py`); every cell's
Verilog model against its extracted SPICE at tt 27 °C and ss 125 °C
(`tests/test_views_verilog_spice.py`); the figure targets (`tests/test_targets.py`, through
NOT_MET.toml); the Liberty files re-read, checked against their inputs record, three cell-corners
regenerated in part, every delay table re-simulated at its corners, two cells' tables read
between their entries and four cells' setup and hold re-searched, every sampled input checked
for setup and hold, every table checked to cover the range its file allows (above); OpenROAD pin access at every track
phase (the record `lib/pin_access.json` checked against the committed LEF, four cells re-run;
above); the reduced block (`tests/test_block.py`: ORFS, kit DRC with the full deck,
LVS, gate-level simulation; every one of the library's 35 cells has an instance in the routed
block, or a NOT_MET.toml row says why not; SDF simulation at slow, typ and fast;
block/README.md). **The block's final GDS is not DRC-clean:** composite cells' in-cell Metal2
sits too close to the power grid's via pads on the rails (small: one M2.b marker at lu_gfmux2_x2,
NOT_MET.toml `block.small.drc.M2.b`). The cause is checked cell by cell, whatever the placement:
a block's power grid puts via pads as tall as the rail on Metal2–Metal5 where a stripe crosses a
rail, so a cell's Metal2/Metal3 must keep 0.46 µm (half the 0.44 µm rail plus Mn.e, 0.24 µm)
from its top and bottom edges (`signoff.rail_band`; the kit DRC under such pads confirms the
figure on planted cells); **8 of the 17 sequential and clock cells do not** (lu_dff_tg_x1,
lu_dlat_tg_x1, lu_dgff_x1, lu_icg_x1, lu_icg_x4, lu_icgs_x1, lu_gfmux2_x1/_x2: NOT_MET.toml
`<cell>.rail_band`, `tests/test_sequential_signoff.py`). The full variant (not in CI) also fails LVS, a short the
router leaves at lu_dgff_x1's CLK, and the lugate variants miss setup at the slow corner on
the shadow outputs by 0.5 ns (block/README.md, "What does not hold yet"); one thread per ngspice run
(`tests/test_ngspice_threads.py`).

CI time: `make test` prints each test's CPU seconds at the end (this process and its children;
the slowest 25 and the sum per file, every test in `build/tests/cpu_seconds.tsv`). On two cores
(`HOME=<empty> env -u PYENV_ROOT taskset -c 0,1 /usr/bin/time -v bash .ci/run` on a clean clone of
ce7837e, venv and tool check included) the whole run took 45 min 23 s, 4661 CPU-s, 690 tests
passed; a second such run, of c80b7b8, 50 min 8 s, 5129 CPU-s (one test failed there, a test bug
fixed in 5aeaf97); at 3560f87 it took 1 h 55 min, 12 523 CPU-s (reports/ci_time.md). The cuts: OpenROAD's
pin access read from its record with four cells re-run, the glitch bench's 0.3 pF runs at a
100 ps step, and a Vmin search that runs only the supplies that decide its answer. **With issue
48's Liberty checks the two-core run is over the 60-minute budget:** a clean clone of 7867d53
took 1 h 5 min 22 s, 6 696 CPU-s, 785 passed (the new and widened Liberty checks about 700
CPU-s of it; reports/ci_time.md). No cut for it is made yet. A clean clone of 125295b (issue 49:
the block with every cell, SDF at three corners) took 46 min 28 s, 4 753 CPU-s, 794 passed, the
same command, and one of 827477a (since then the rail-band checks, 11 tests, about 105 CPU-s)
1 h 3 min 56 s, 6 539 CPU-s, 805 passed: **the 60-minute budget is not met** (NOT_MET.toml
`ci.two_core.wall`, read from the newest run in reports/ci_time.md by `tests/test_ci_time.py`);
runs of nearly the same tests differ by up to a third (reports/ci_time.md).

Reports in `reports/` name the command that made them: `make report-primitives` (areas),
`make report-sweep` (primitive DRC/LVS sweep), `make char-kit`, `make char-primitives`,
`make bench-char` (characterisation speed: the legacy harness and the serial one side by side on
sg13g2_dfrbp_1 at the kit grid, the clock-gate EN searches, and `make liberty` for the whole
library at three corners at the coarse and the kit grid, `BENCH_LIBERTY=coarse,full`; about an
hour on 8 cores), `make char-calibration-paths` (the calibration subset through the legacy and the
serial harness side by side, reports/calibration_paths.md),
`python -m lugate.cells.seq_sizing` (sizing study),
`make glitch-study` (gate order and sizes of the NOR-style cells against the glitch bench,
reports/glitch_study.md), `make glitch` (the glitch bench on every flip-flop and latch, extracted),
`make char-seq` (sequential cells, extracted), `make char-clockgates` (clock gates against
lgcp_1 / mux2_1, extracted), `make char-flipflops` (flip-flops and latches against dfrbp_1 /
dlhq_1 at tt 1.20 V over -40…125 °C, reports/flipflops.md; `FF_ARGS=--resume` continues a cut-short
run). Long sweeps (`make char-grid`, `make char-corners`)
are not part of `make test`.

## Dependencies

klayout, numpy, pytest, jinja2, liberty-parser, klayout-pex (pyproject.toml). Nothing else.
