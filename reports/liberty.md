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

## The committed files (lib/): all 31 fixed cells at all three corners, coarse grid
Made in two runs on the same source, then rendered together:
1. `make liberty LIBERTY_JOBS=5` on a clone of 493e0a1 (frozen routes): every cell; all finished
   except lu_icg_x1, whose CLK→GCLK rise at 0.0648 pF was unmeasurable at every corner. That was
   a cell fault, not a bench limit: the latch's feedback was the loaded GCLK net and the gate lost
   its enable (fixed in e2bd0fc, see cells/cg_designs.py). **Wall time 1 h 18 min 55 s** (`/usr/bin/time`;
   build 4 s with frozen routes, build + extraction 314 s, characterisation 4421 s), on 8 cores
   shared with two routing helpers and a test run (load average 15–30): not a clean figure.
2. `python -m lugate.views.liberty --grid coarse --jobs 3 --cells lu_icg_x1 lu_icg_x2 lu_dff_sgb_x1
   --work /tmp/lib3/work` on the fixed cells (28 min 10 s wall, same load).
3. `python -m lugate.views.liberty --render-only --work <run 1 work, with run 2's JSON copied in>
   --out build/lib/liberty --commit-dir lib`.

Setup/hold/min_pulse_width at one constraint point (coarse grid); internal power scalar at all
three corners. lu_icg_* carry no EN setup/hold table yet (HOOK in views/liberty_char.py: the
latch criterion of the harness observes Q, which a clock gate hides behind CLK).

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
| lu_dff_sg_x1 | 36.29 | 696.2 | 388.2 | 1944.6 | CLK→Q | 0.0186 | 0.001 | 0.1161 | 0.1748 | 0.023 / 0.078 | 0.018 / -0.019 |
| lu_dff_sgb_x1 | 41.73 | 918.3 | 500.7 | 2429.4 | CLK→Q | 0.0186 | 0.001 | 0.3617 | 0.2586 | -0.020 / 0.047 | 0.043 / 0.003 |
| lu_dff_tg_x1 | 34.47 | 447.0 | 265.4 | 1326.0 | CLK→Q | 0.0186 | 0.001 | 0.1900 | 0.2021 | -0.013 / 0.020 | 0.050 / 0.005 |
| lu_dlat_sg_x1 | 19.96 | 433.2 | 243.7 | 1266.2 | GATE→Q | 0.0186 | 0.001 | 0.1013 | 0.1532 | 0.134 / 0.134 | -0.034 / -0.041 |
| lu_dlat_sg_x2 | 19.96 | 545.4 | 297.0 | 1515.8 | GATE→Q | 0.0186 | 0.001 | 0.1001 | 0.1389 | 0.137 / 0.101 | -0.034 / -0.034 |
| lu_dlatn_sg_x1 | 23.59 | 507.5 | 284.5 | 1453.4 | GATE_N→Q | 0.0186 | 0.001 | 0.1671 | 0.2184 | 0.088 / 0.075 | 0.009 / 0.009 |
| lu_dlatr_sg_x1 | 21.77 | 495.5 | 300.9 | 1605.9 | GATE→Q | 0.0186 | 0.001 | 0.1012 | 0.1731 | 0.165 / 0.156 | -0.063 / -0.070 |
| lu_dlat_tg_x1 | 18.14 | 237.2 | 145.0 | 725.5 | GATE→Q | 0.0186 | 0.001 | 0.1432 | 0.1049 | 0.055 / 0.050 | -0.027 / -0.034 |
| lu_icg_x1 | 29.03 | 633.5 | 321.7 | 1589.0 | CLK→GCLK | 0.0186 | 0.001 | 0.1004 | 0.1040 | – | – |
| lu_icg_x2 | 34.47 | 964.1 | 445.1 | 2096.0 | CLK→GCLK | 0.0186 | 0.001 | 0.1061 | 0.1158 | – | – |
| lu_icg_x4 | 36.29 | 1200.2 | 632.6 | 3395.9 | CLK→GCLK | 0.0186 | 0.001 | 0.2489 | 0.2360 | – | – |
| lu_icgn_x1 | 23.59 | 348.7 | 234.8 | 1393.9 | CLK→GCLK | 0.0186 | 0.001 | 0.0659 | 0.1184 | – | – |
| lu_dgff_x1 | 72.58 | 1592.4 | 853.0 | 4062.7 | CLK→Q | 0.0186 | 0.001 | 0.3231 | 0.4030 | 0.142 / 0.099 | 0.200 / 0.154 |
| lu_tiehi | 5.44 | 112.8 | 28.0 | 6.4 | – | – | – | – | – | – | – |
| lu_tielo | 5.44 | 112.8 | 28.0 | 6.4 | – | – | – | – | – | – | – |
| lu_fill_x1 | 1.81 | – | – | – | – | – | – | – | – | – | – |
| lu_fill_x2 | 3.63 | – | – | – | – | – | – | – | – | – | – |
| lu_fill_x4 | 7.26 | – | – | – | – | – | – | – | – | – | – |
| lu_fill_x8 | 14.52 | – | – | – | – | – | – | – | – | – | – |
| lu_inv_tap_x1 | 9.07 | 52.3 | 51.3 | 301.9 | A→Y | 0.0186 | 0.001 | 0.0222 | 0.0211 | – | – |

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

## Proof (tests/test_liberty.py, now in `make test`): 18 passed in 80 s
liberty-parser read-back with every cell, OpenSTA `read_liberty` (no Error/Warning, cell count),
yosys `read_liberty -lib`, yosys `clockgate -liberty` picks an lu_icg, leakage (above), spot-check:
lu_nand2_x1 B→Y at off-diagonal grid points from an independent deck (own PWL source built from
the same driver shape, own .meas) within max(3 %, 2 ps) at each corner.

Not done: the std/full grids; a clean wall-time figure for `make liberty` on an idle machine;
EN setup/hold tables for the clock gates; datasheets.
