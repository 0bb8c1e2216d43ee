# Liberty view (issue 6) — state at the end of the session: INCOMPLETE

Generator: `make liberty` (mk/lib.mk) = `python -m lugate.views.liberty --fresh --grid $(LIBERTY_GRID)
--jobs 4 --out build/lib/liberty --work build/liberty --commit-dir lib $(LIBERTY_ARGS)`.
Pipeline: every fixed cell (views.catalog: primitives, sequential, clock gates, ties, fill, tapped
inverter) → PCell → GDS + CDL (process pool, 4) → kpex 2.5D CC (LVS checked) → harness benches of
lugate.char.bench (comb_tables, clk_to_q, constraint, min_pulse_width, leakage, pin_caps, energy;
at most 4 ngspice at once) → one JSON per cell and corner → jinja2 template
views/templates/liberty.lib.j2 → `lugate_{fast_1p32V_m40C,typ_1p20V_27C,slow_1p08V_125C}.lib`.
Units and thresholds are the kit's (ns, pF, pW, pJ; 50 % delay, 20–80 % slew, derate 1).

## Grids (all points taken from the kit's own index values)
| grid | comb delay | seq clk→Q / latch D→Q | constraint, mpw | search resolution |
|---|---|---|---|---|
| coarse (make default now) | 2×2: slew 0.0186, 0.3294 ns × load 0.001, 0.0648 pF | same 2×2 | 1 point: 0.0186 ns | 10 ps |
| std | 5×5 (kit subset) | 3×3 | 1 point | 5 ps |
| full | kit 7×7 | kit 7×7 | kit 4×4 | 2 ps |

## What the committed files (lib/) contain — and what they do not
The machine was shared at load average 30–65 on 8 cores; four ngspice processes got about 40 %
of a core each. Measured throughput of the characterisation: about 4–15 decks per minute.
The committed files come from runs that were stopped at the session's hard stop:

* `lugate_fast_1p32V_m40C.lib`, `lugate_slow_1p08V_125C.lib`: 18 / 16 cells of 32 (combinational
  gates, ties, fill, analog blocks as dont_use, lu_icg_x2, some of the inverters).
* `lugate_typ_1p20V_27C.lib`: 12 cells.
* **No sequential cell (flip-flop, latch) is in any file**: their benches (state writer,
  clk→Q, setup/hold searches) did not finish. Each file's first line lists the cells left out.
* Setup/hold/min_pulse_width tables: the code path exists (`--constraint-corners`), but no
  sequential cell finished, so no constraint table is in the files.
* Internal power: scalar (one point), characterised at tt only (`--energy-corners tt`); the
  cells characterised in the last (tt-only, no-energy) run carry none.

Commands that made the committed files (run in /tmp/lugate_head = `git archive HEAD` taken at
05:39 UTC, i.e. commit 229e7d0, with the later versions of my own liberty files copied in, because the shared working tree at that moment held an uncommitted router
change under which lu_dff_sg_x1 did not route within 5 minutes; at HEAD it routed in 3 s):
1. `python -m lugate.views.liberty --grid coarse --jobs 4 ...` (21 min 49 s wall, stopped, /usr/bin/time)
2. `... --keep --constraint-corners tt --energy-corners tt` (stopped)
3. `... --keep --constraint-corners --energy-corners` (stopped), then
4. `... --keep --corners tt --constraint-corners --energy-corners --cells <comb cells>` (7 min, stopped)
5. `... --render-only --work build/liberty --out build/lib/liberty`, copied to lib/.

Measured steps (from the logs of run 1): building the 31 cells from their PCells, 4 processes:
82–136 s; build + kpex extraction of all 31: 175–252 s. A full `make liberty` at the coarse
grid did not complete on this machine in the session; **its wall time is not measured**.

## Key figures (table from `python -m lugate.views.liberty --summary lib`)
| cell | area µm² | leak ff −40 °C pW | leak tt 27 °C pW | leak ss 125 °C pW | tt arc | slew ns | load pF | rise ns | fall ns | tt setup r/f ns | tt hold r/f ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| lu_inv_x2 | 7.26 | 104.6 | 102.6 | 603.6 | A→Y | 0.0186 | 0.001 | 0.0176 | 0.0166 | – | – |
| lu_nor2_x1 | 7.26 | 69.3 | 58.1 | 401.3 | A→Y | 0.0186 | 0.001 | 0.0424 | 0.0235 | – | – |
| lu_tgate_x1 | 5.44 | – | – | – | – | – | – | – | – | – | – |
| lu_nstack2_x1 | 7.26 | – | – | not characterised | – | – | – | – | – | – | – |
| lu_pstack2_x1 | 7.26 | – | – | – | – | – | – | – | – | – | – |
| lu_icg_x2 | 29.03 | 850.2 | 392.5 | 1836.6 | CLK→GCLK | 0.0186 | 0.001 | 0.1011 | 0.1076 | – | – |
| lu_tiehi | 5.44 | 112.8 | 28.0 | 6.4 | – | – | – | – | – | – | – |
| lu_tielo | 5.44 | 112.8 | 28.0 | 6.4 | – | – | – | – | – | – | – |
| lu_fill_x1 | 1.81 | – | – | – | – | – | – | – | – | – | – |
| lu_fill_x2 | 3.63 | – | – | – | – | – | – | – | – | – | – |
| lu_fill_x4 | 7.26 | – | – | – | – | – | – | – | – | – | – |
| lu_fill_x8 | 14.52 | – | – | – | – | – | – | – | – | – | – |

## Findings
* Leakage ff −40 °C vs tt 27 °C: ff (1.32 V, fast process) leaks more than tt for most cells, as
  in the kit's own files (sg13g2_inv_1 fast 119 pW > typ 63 pW). The files are therefore checked
  27 → 125 °C only; −40 < 27 < 125 °C is checked at one process and supply (tt 1.20 V) on a fresh
  .op of lu_nand2_x1 (tests/test_liberty.py).
* lu_tiehi / lu_tielo: leakage 112.8 (ff) / 28.0 (tt) / 6.4 (ss) pW, identical for both cells and
  *falling* with temperature. This fails the 27 → 125 °C check (test_leakage_rises_27_to_125),
  and should be looked at (the bench forces no state on a tie; 6.4 pW at 125 °C is implausible).
* Clock gates, CLK→GCLK with EN held 1 (bench.comb_tables on an enabled view): lu_icg_x1 and
  lu_icgs_x1 give no GCLK rise at 0.0648 pF (ff, ss, tt); lu_icgn_x1 none at all at ff (its
  latch is transparent while CLK = 1, but comb_tables starts with CLK = 0 from a DC point, so the
  held state is arbitrary: a bench limit, not necessarily a cell fault). lu_icg_x1 needs a look
  with a real clock-gate bench (cg_bench).
* Clock-gate leakage is taken in the transparent phase only: with CLK in the other phase a DC
  solve picked GCLK = 0.56 V (lu_icgs_x1, ss).
* yosys `clockgate -liberty lib/lugate_fast_1p32V_m40C.lib` selects lu_icg_x2 (test).

## Proof (tests/test_liberty.py) — current result: 11 failed, 7 passed (12 s)
Passing: liberty-parser, OpenSTA read (no Error/Warning lines), yosys `read_liberty -lib`,
yosys clockgate picks lu_icg*. Failing, for the reasons above: every-cell presence (3), OpenSTA
cell count (3), leakage 27→125 (ties), planted fault (its precondition, the clean check, fails
first), spot-check (lu_nand2_x1 not in every file). The spot-check compares the table against an
independent ngspice deck (own PWL source and .meas, not the harness) on a fresh build and
extraction, at off-diagonal grid points, tolerance max(3 %, 2 ps).
