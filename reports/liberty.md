# Liberty view (issue 6)

Generator: `make liberty` (mk/lib.mk) = `python -m lugate.views.liberty --fresh --grid $(LIBERTY_GRID)
--jobs $(LIBERTY_JOBS) --out build/lib/liberty --work build/liberty --commit-dir lib $(LIBERTY_ARGS)`.
Pipeline: every fixed cell (views.catalog) → PCell → GDS + CDL → kpex 2.5D CC (LVS checked) →
harness benches of lugate.char.bench (comb_tables, clk_to_q, constraint, min_pulse_width, leakage,
pin_caps, energy) → one JSON per cell and corner → views/templates/liberty.lib.j2 →
`lugate_{fast_1p32V_m40C,typ_1p20V_27C,slow_1p08V_125C}.lib`. Units and thresholds are the kit's
(ns, pF, pW, pJ; 50 % delay, 20–80 % slew). Input edges have the kit inv_1's output shape.

## Grids (all points taken from the kit's own index values)
| grid | comb delay | seq clk→Q / latch D→Q | constraint, mpw | search resolution |
|---|---|---|---|---|
| coarse (make default now) | 2×2: slew 0.0186, 0.3294 ns × load 0.001, 0.0648 pF | same 2×2 | 1 point: 0.0186 ns | 10 ps |
| std | 5×5 (kit subset) | 3×3 | 1 point | 5 ps |
| full | kit 7×7 | kit 7×7 | kit 4×4 | 2 ps |

## The committed files (lib/): all 35 fixed cells at all three corners, coarse grid
Made on 2026-12-16 in three runs, then spliced (`--splice`, each file's header comment names the
spliced cells and their run):
1. `make liberty` (= `python -m lugate.views.liberty --fresh --grid coarse --jobs 4 --out
   build/lib/liberty --work build/liberty --commit-dir lib`), from scratch (build, kpex
   extraction, every bench) at f920bfd + the OMP_WAIT_POLICY fix (1e47829): 31 cells × 3 corners,
   **wall time 1 h 00 min 27 s** (`/usr/bin/time`; built + extracted in 180.5 s, characterised in
   3446.8 s). Not a clean figure: the run was held to 4 of the 8 cores (`taskset -c 0-3`) for its
   first 45 min, then widened to 8, always beside a clock-gate report run, an ORFS block run and
   two helpers (load average 18–29).
2. lu_gfmux2_x1/_x2 (kind clkmux, see the section below): `python -m lugate.views.liberty --cells
   lu_gfmux2_x1 lu_gfmux2_x2 --grid coarse --jobs 2`.
3. lu_icgs_x1/_x2 (redesigned and admitted to the library while run 1 was going):
   `python -m lugate.views.liberty --cells lu_icgs_x1 lu_icgs_x2 --grid coarse --jobs 2`, 8 min 50 s.

Setup/hold/min_pulse_width at one constraint point (coarse grid); internal power scalar at all
three corners. The clock gates now carry EN setup_rising/hold_rising (lu_icgn: _falling) tables
from the clock-gate bench (`liberty_char.icg_constraints` → `cg_bench.icg_timing`).

A fresh `make liberty` first failed on every combinational cell at every corner (`KeyError '__Q'`:
e388423 had sent them down the flip-flop path); fixed in f920bfd, guarded by
tests/test_liberty_dispatch.py.

## Key figures (`python -m lugate.views.liberty --summary lib`)
| cell | area µm² | leak ff −40 °C pW | leak tt 27 °C pW | leak ss 125 °C pW | tt arc | slew ns | load pF | rise ns | fall ns | tt setup r/f ns | tt hold r/f ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| lu_inv_x1 | 5.44 | 52.3 | 51.3 | 301.9 | A→Y | 0.0186 | 0.001 | 0.0222 | 0.0211 | – | – |
| lu_inv_x2 | 7.26 | 104.6 | 102.6 | 603.6 | A→Y | 0.0186 | 0.001 | 0.0188 | 0.0180 | – | – |
| lu_inv_x4 | 10.89 | 209.2 | 205.3 | 1207.2 | A→Y | 0.0186 | 0.001 | 0.0178 | 0.0171 | – | – |
| lu_nand2_x1 | 7.26 | 86.7 | 62.7 | 309.7 | A→Y | 0.0186 | 0.001 | 0.0248 | 0.0327 | – | – |
| lu_nor2_x1 | 7.26 | 69.3 | 58.1 | 401.3 | A→Y | 0.0186 | 0.001 | 0.0443 | 0.0267 | – | – |
| lu_aoi21_x1 | 9.07 | 116.1 | 81.0 | 429.3 | A1→Y | 0.0186 | 0.001 | 0.0483 | 0.0421 | – | – |
| lu_oai21_x1 | 9.07 | 116.3 | 81.2 | 433.5 | A1→Y | 0.0186 | 0.001 | 0.0517 | 0.0411 | – | – |
| lu_cinv_x1 | 7.26 | 70.3 | 48.1 | 318.8 | A→Y | 0.0186 | 0.001 | 0.0508 | 0.0426 | – | – |
| lu_tgate_x1 | 5.44 | – | – | – | – | – | – | – | – | – | – |
| lu_nstack2_x1 | 7.26 | – | – | – | – | – | – | – | – | – | – |
| lu_pstack2_x1 | 7.26 | – | – | – | – | – | – | – | – | – | – |
| lu_dff_sg_x1 | 34.47 | 696.2 | 388.2 | 1944.6 | CLK→Q | 0.0186 | 0.001 | 0.1144 | 0.1738 | 0.022 / 0.082 | 0.019 / -0.027 |
| lu_dff_sgb_x1 | 41.73 | 918.3 | 500.7 | 2429.4 | CLK→Q | 0.0186 | 0.001 | 0.3617 | 0.2586 | -0.020 / 0.047 | 0.043 / 0.003 |
| lu_dff_tg_x1 | 34.47 | 447.0 | 265.4 | 1326.0 | CLK→Q | 0.0186 | 0.001 | 0.1930 | 0.2051 | -0.009 / 0.020 | 0.048 / 0.011 |
| lu_dlat_sg_x1 | 19.96 | 433.2 | 243.7 | 1266.2 | GATE→Q | 0.0186 | 0.001 | 0.1013 | 0.1533 | 0.134 / 0.134 | -0.034 / -0.041 |
| lu_dlat_sg_x2 | 19.96 | 545.4 | 297.0 | 1515.8 | GATE→Q | 0.0186 | 0.001 | 0.1002 | 0.1390 | 0.134 / 0.101 | -0.034 / -0.034 |
| lu_dlatn_sg_x1 | 23.59 | 507.5 | 284.5 | 1453.4 | GATE_N→Q | 0.0186 | 0.001 | 0.1672 | 0.2184 | 0.088 / 0.083 | 0.009 / 0.009 |
| lu_dlatr_sg_x1 | 21.77 | 495.5 | 300.9 | 1605.9 | GATE→Q | 0.0186 | 0.001 | 0.1012 | 0.1734 | 0.165 / 0.156 | -0.063 / -0.070 |
| lu_dlat_tg_x1 | 18.14 | 237.2 | 145.0 | 725.5 | GATE→Q | 0.0186 | 0.001 | 0.1420 | 0.1030 | 0.052 / 0.052 | -0.027 / -0.034 |
| lu_icg_x1 | 29.03 | 633.5 | 321.7 | 1589.0 | CLK→GCLK | 0.0186 | 0.001 | 0.1006 | 0.1042 | 0.014 / -0.001 | 0.034 / 0.023 |
| lu_icg_x2 | 34.47 | 964.1 | 445.1 | 2096.0 | CLK→GCLK | 0.0186 | 0.001 | 0.1061 | 0.1158 | 0.023 / 0.011 | 0.043 / 0.029 |
| lu_icg_x4 | 36.29 | 1200.2 | 632.6 | 3395.9 | CLK→GCLK | 0.0186 | 0.001 | 0.2489 | 0.2360 | -0.006 / -0.056 | 0.043 / 0.072 |
| lu_icgn_x1 | 23.59 | 348.7 | 234.8 | 1393.9 | CLK→GCLK | 0.0186 | 0.001 | 0.0659 | 0.1184 | 0.069 / -0.001 | -0.024 / 0.023 |
| lu_dgff_x1 | 72.58 | 1592.4 | 853.0 | 4062.7 | CLK→Q | 0.0186 | 0.001 | 0.3205 | 0.3991 | 0.141 / 0.099 | 0.196 / 0.159 |
| lu_tiehi | 5.44 | 112.8 | 28.0 | 6.4 | – | – | – | – | – | – | – |
| lu_tielo | 5.44 | 112.8 | 28.0 | 6.4 | – | – | – | – | – | – | – |
| lu_fill_x1 | 1.81 | – | – | – | – | – | – | – | – | – | – |
| lu_fill_x2 | 3.63 | – | – | – | – | – | – | – | – | – | – |
| lu_fill_x4 | 7.26 | – | – | – | – | – | – | – | – | – | – |
| lu_fill_x8 | 14.52 | – | – | – | – | – | – | – | – | – | – |
| lu_inv_tap_x1 | 9.07 | 52.3 | 51.3 | 301.9 | A→Y | 0.0186 | 0.001 | 0.0222 | 0.0211 | – | – |
| lu_gfmux2_x1 | 134.27 | 2404.0 | 1324.2 | 6622.6 | CLK0→CLK_OUT | 0.0186 | 0.001 | 0.2352 | 0.2501 | – | – |
| lu_gfmux2_x2 | 132.45 | 2621.1 | 1433.0 | 7158.4 | CLK0→CLK_OUT | 0.0186 | 0.001 | 0.2492 | 0.2755 | – | – |
| lu_icgs_x1 | 27.22 | 655.8 | 350.5 | 1738.3 | CLK→GCLK | 0.0186 | 0.001 | 0.0925 | 0.0787 | 0.145 / 0.096 | -0.091 / -0.079 |
| lu_icgs_x2 | 29.03 | 882.9 | 463.1 | 2166.1 | CLK→GCLK | 0.0186 | 0.001 | 0.0993 | 0.0776 | 0.160 / 0.096 | -0.094 / -0.079 |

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

## Proof (tests/test_liberty.py, in `make test`): 23 passed in 96 s on the committed files
liberty-parser read-back with every cell, OpenSTA `read_liberty` (no Error/Warning, cell count),
yosys `read_liberty -lib`, yosys `clockgate -liberty` picks an lu_icg, leakage (above), spot-check:
lu_nand2_x1 B→Y at off-diagonal grid points from an independent deck (own PWL source built from
the same driver shape, own .meas) within max(3 %, 2 ps) at each corner.

Not done: the std/full grids; a clean wall-time figure for `make liberty` on an idle machine.

## lu_gfmux2_x1 / _x2 (glitch-free clock mux; in the committed lib/ by --splice)
Run: `python -m lugate.views.liberty --cells lu_gfmux2_x1 lu_gfmux2_x2 --grid coarse --jobs 2
--work build/gfmux_lib --out build/gfmux_lib/out` (under `taskset -c 4,5`, `OMP_WAIT_POLICY=PASSIVE`;
501 s wall for 5 of the 6 cell-corners, then `--keep` for ss x1 after a bench-check fix, 71 s),
spliced into a copy of lib/: `cp lib/*.lib build/gfmux_lib/spliced/; python -m lugate.views.liberty
--splice build/gfmux_lib/spliced build/gfmux_lib/out`. Kind "clkmux" in views/liberty_char.py
(benches `mux_tables`, `mux_caps`, `mux_leakage`, `mux_energy`), views/liberty.py (`_mux_view`,
the cell comment `MUX_COMMENT`).

What is modelled, and why:
- **Settled cell only.** The mux has no reset and its select goes through synchronisers, so every
  bench first runs both clocks 4 cycles with S held (periods 2.0 / 2.6 ns), parks them low and
  checks the cell has settled: a lone pulse of the unselected clock must stay below 10 % VDD at
  CLK_OUT, the selected clock's last pulse must pass VDD/2. A bench that fails this raises.
- **CLK0 → CLK_OUT (when "!S"), CLK1 → CLK_OUT (when "S")**, positive_unate, combinational, on
  the combinational grid (coarse 2×2 here), driver-shaped edges of the kit inv_1 as every bench,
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

Figures (`python -m lugate.views.liberty --mux-summary build/gfmux_lib/spliced`):

| cell | corner | arc | rise / fall ns, slew 0.0186 ns, load 0.001 pF | rise / fall ns, slew 0.3294, load 0.0648 | rise / fall transition ns, slew 0.0186, load 0.0648 | C CLK0 / CLK1 / S fF | leakage pW min–max (cell) | internal power fJ per cycle, selected / unselected clock |
|---|---|---|---|---|---|---|---|---|
| lu_gfmux2_x1 | ff | CLK0→CLK_OUT (!S) | 0.1568 / 0.1643 | 0.3756 / 0.3743 | 0.1727 / 0.1404 | 6.72 / 6.72 / 8.61 | 2286–2555 (2404) | 139.7 / 29.1 |
| lu_gfmux2_x1 | ff | CLK1→CLK_OUT (S) | 0.1523 / 0.1607 | 0.3704 / 0.3708 | 0.1726 / 0.1403 | 6.72 / 6.72 / 8.61 | 2286–2555 (2404) | 136.6 / 29.7 |
| lu_gfmux2_x2 | ff | CLK0→CLK_OUT (!S) | 0.1664 / 0.1807 | 0.3372 / 0.3536 | 0.0902 / 0.0794 | 6.72 / 6.71 / 7.55 | 2443–2826 (2621) | 157.5 / 31.4 |
| lu_gfmux2_x2 | ff | CLK1→CLK_OUT (S) | 0.1601 / 0.1753 | 0.3303 / 0.3484 | 0.0900 / 0.0795 | 6.72 / 6.71 / 7.55 | 2443–2826 (2621) | 154.6 / 31.2 |
| lu_gfmux2_x1 | tt | CLK0→CLK_OUT (!S) | 0.2352 / 0.2501 | 0.5519 / 0.5428 | 0.2697 / 0.2059 | 6.00 / 5.99 / 7.83 | 1263–1372 (1324) | 110.8 / 23.6 |
| lu_gfmux2_x1 | tt | CLK1→CLK_OUT (S) | 0.2289 / 0.2440 | 0.5449 / 0.5365 | 0.2695 / 0.2059 | 6.00 / 5.99 / 7.83 | 1263–1372 (1324) | 108.4 / 24.1 |
| lu_gfmux2_x2 | tt | CLK0→CLK_OUT (!S) | 0.2492 / 0.2755 | 0.4866 / 0.5104 | 0.1402 / 0.1172 | 5.92 / 5.92 / 6.84 | 1346–1503 (1433) | 124.7 / 25.6 |
| lu_gfmux2_x2 | tt | CLK1→CLK_OUT (S) | 0.2397 / 0.2665 | 0.4766 / 0.5014 | 0.1399 / 0.1172 | 5.92 / 5.92 / 6.84 | 1346–1503 (1433) | 122.6 / 25.4 |
| lu_gfmux2_x1 | ss | CLK0→CLK_OUT (!S) | 0.3719 / 0.3906 | 0.8220 / 0.8097 | 0.4167 / 0.3399 | 5.48 / 5.48 / 7.27 | 6407–6774 (6623) | 87.8 / 18.9 |
| lu_gfmux2_x1 | ss | CLK1→CLK_OUT (S) | 0.3622 / 0.3803 | 0.8114 / 0.7989 | 0.4163 / 0.3398 | 5.48 / 5.48 / 7.27 | 6407–6774 (6623) | 85.9 / 19.3 |
| lu_gfmux2_x2 | ss | CLK0→CLK_OUT (!S) | 0.3948 / 0.4287 | 0.7171 / 0.7466 | 0.2167 / 0.1906 | 5.36 / 5.35 / 6.35 | 6973–7423 (7158) | 98.7 / 20.6 |
| lu_gfmux2_x2 | ss | CLK1→CLK_OUT (S) | 0.3798 / 0.4136 | 0.7015 / 0.7314 | 0.2162 / 0.1905 | 5.36 / 5.35 / 6.35 | 6973–7423 (7158) | 97.0 / 20.5 |

Proof (`LUGATE_LIB_DIR=build/gfmux_lib/spliced LUGATE_LIBERTY_TEST=1 python -m pytest -q
tests/test_liberty.py`): 23 passed in 168 s: the existing checks on the spliced files (parse with
every cell incl. the muxes, OpenSTA and yosys read, leakage, spot-checks, planted fault) plus
`test_gfmux_model` (arcs, `when`, grid, monotone in load, S without arcs, 8 leakage states,
dont_use; fails on the committed lib/, which lacks the cells) and
`test_gfmux_spot_check_fresh_simulation` (independent deck: 5 cycles at 1.7 / 2.3 ns, 40 ps linear
ramps, the other clock first; x1 at tt): CLK1 cell_rise (0.3294 ns, 0.001 pF) 0.3639 fresh vs
0.3638 table, rise_transition 0.0195 / 0.0197; CLK0 cell_fall (0.0186 ns, 0.0648 pF) 0.4066 /
0.4067, fall_transition 0.2059 / 0.2059 ns.

Machine note: ngspice runs 2 OpenMP threads whatever OMP_NUM_THREADS says; with the default
(spinning) wait policy two decks on 2 cores took > 100 s each instead of 8 s. flows/ngspice.py now
sets OMP_WAIT_POLICY=PASSIVE for every deck.
