# Flip-flops and latches over temperature against the kit

**Made with `--no-energy`: the energy table is missing (lugate.char.activity is not merged yet); regenerate after the merge.**

Made by: `python -m lugate.char.ff_report --report reports/flipflops.md --no-energy --resume` (1319 s on 2 ngspice slots; `make char-flipflops`; 197 (cell, temperature, figure) results reused from build/ff_report, 123 run).

Cells: the designs of lugate.cells.seq_designs (flip-flops: kind dff_*; latches: latch_*), against sg13g2_dfrbp_1 (flip-flops, RESET_B held high) and sg13g2_dlhq_1 (latches); (mapped) = seq_designs.MAPPED_FF, (dont_use) = seq_designs.DONT_USE. Every cell built from its PCell or cut from the kit GDS and extracted with kpex 2.5D CC, kpex LVS matched. tt models (cornerMOSlv.lib mos_tt), VDD 1.20 V. Benches: glitch: lugate.char.glitch (its own decks: ideal clock ramps at the clock slews read from lib/lugate_typ_1p20V_27C.lib — the fastest slew index to max_transition in 4 geometric steps, the library defaults for the kit cells, which are the same values — at the lightest load index only); slowest clock edge: lugate.char.seq_clkslew.slowest (two-stage shift register, grid then 2 bisection rounds); clock→Q, setup, hold, leakage, Vmin: lugate.char.bench (clock and data slews 0.0966 ns, clock→Q at 23.4 fF, constraints by 10 % clock→Q push-out to 1 ps at 23.4 fF; leakage from VDD per forced stored state; Vmin: 20 ns period pattern, 3 rounds of 8 supplies); energy: lugate.char.activity.energy at 10 % data activity.

## Where the all-static design holds up

All-static cells (static logic gates only, no transmission gate or clocked inverter): lu_dff_sg_x1, lu_dff_sgb_x1, lu_dlat_sg_x1, lu_dlat_sg_x2, lu_dlatn_sg_x1 and lu_dlatr_sg_x1. Written from the tables below by lugate.char.ff_report.summary.

On the glitch bench (lightest load, every clock slew, tt 1.20 V, -40 °C to 125 °C) Q stays within 10 % of VDD at every temperature in lu_dff_sgb_x1 (worst 0.4 % at 125 °C), lu_dff_tg_x1 (worst 1.0 % at 85 °C), sg13g2_dfrbp_1 (worst 0.1 % at 125 °C), lu_dlat_tg_x1 (worst 0.5 % at 125 °C) and sg13g2_dlhq_1 (worst 0.3 % at 125 °C); it does not in lu_dff_sg_x1 (99.1–99.5 % at every temperature; above 10 % at 4 of 4 clock slews, worst at 2.51 ns), lu_dlat_sg_x1 (41.2–41.7 % at every temperature; above 10 % at 4 of 4 clock slews, worst at 0.0954 ns), lu_dlat_sg_x2 (60.6–72.1 % at every temperature; above 10 % at 4 of 4 clock slews, worst at 2.51 ns), lu_dlatn_sg_x1 (43.2–43.8 % at every temperature; above 10 % at 4 of 4 clock slews, worst at 0.0186 and 0.489 ns) and lu_dlatr_sg_x1 (48.7–49.6 % at every temperature; above 10 % at 4 of 4 clock slews, worst at 0.0954 ns). Against their kit reference (worst of rise/fall clk→Q at 23.4 fF, for latches GATE→Q; mean leakage) the all-static cells measure lu_dff_sg_x1 vs sg13g2_dfrbp_1: clk→Q 1.08× at -40 °C (333.4 vs 309.1 ps) and 1.11× at 125 °C (342.0 vs 308.5 ps), leakage 0.81× at -40 °C (104.2 vs 128.3 pW) and 0.67× at 125 °C (14484.6 vs 21544.9 pW); lu_dff_sgb_x1 vs sg13g2_dfrbp_1: clk→Q 1.50× at -40 °C (464.6 vs 309.1 ps) and 1.54× at 125 °C (476.0 vs 308.5 ps), leakage 1.06× at -40 °C (136.2 vs 128.3 pW) and 0.85× at 125 °C (18327.6 vs 21544.9 pW); lu_dlat_sg_x1 vs sg13g2_dlhq_1: clk→Q 0.92× at -40 °C (259.8 vs 281.9 ps) and 0.92× at 125 °C (266.3 vs 289.7 ps), leakage 0.76× at -40 °C (69.8 vs 91.3 pW) and 0.68× at 125 °C (8956.4 vs 13161.4 pW); lu_dlat_sg_x2 vs sg13g2_dlhq_1: clk→Q 0.90× at -40 °C (253.5 vs 281.9 ps) and 0.89× at 125 °C (259.2 vs 289.7 ps), leakage 0.93× at -40 °C (84.6 vs 91.3 pW) and 0.83× at 125 °C (10948.1 vs 13161.4 pW); lu_dlatn_sg_x1 vs sg13g2_dlhq_1: clk→Q 1.16× at -40 °C (327.0 vs 281.9 ps) and 1.16× at 125 °C (336.0 vs 289.7 ps), leakage 0.87× at -40 °C (79.1 vs 91.3 pW) and 0.80× at 125 °C (10482.0 vs 13161.4 pW); lu_dlatr_sg_x1 vs sg13g2_dlhq_1: clk→Q 0.99× at -40 °C (278.3 vs 281.9 ps) and 0.99× at 125 °C (287.7 vs 289.7 ps), leakage 0.84× at -40 °C (76.5 vs 91.3 pW) and 0.89× at 125 °C (11690.9 vs 13161.4 pW).

## Tables

### Glitch on Q

largest excursion of Q from the rail it must hold, % of VDD (✗: ≥ 10 %), over the clock slews at the lightest load; @ the slew and window where it occurred.

| cell | -40 °C | 0 °C | 27 °C | 85 °C | 125 °C |
|---|---|---|---|---|---|
| lu_dff_sg_x1 (mapped) | 99.1 % ✗ @ 2.51 ns, rise k=1 hold 0 | 99.1 % ✗ @ 2.51 ns, rise k=1 hold 0 | 99.1 % ✗ @ 2.51 ns, rise k=1 hold 0 | 99.3 % ✗ @ 2.51 ns, rise k=1 hold 0 | 99.5 % ✗ @ 2.51 ns, rise k=1 hold 0 |
| lu_dff_sgb_x1 | 0.4 % @ 0.0186 ns, rise k=4 hold 1 | 0.4 % @ 0.0186 ns, rise k=4 hold 1 | 0.4 % @ 0.0186 ns, rise k=4 hold 1 | 0.4 % @ 0.0186 ns, fall k=5 hold 1 (D != Q) | 0.4 % @ 0.0186 ns, fall k=4 hold 1 |
| lu_dff_tg_x1 (dont_use) | 1.0 % @ 0.0186 ns, rise k=4 hold 1 | 1.0 % @ 0.0186 ns, rise k=4 hold 1 | 1.0 % @ 0.0186 ns, rise k=4 hold 1 | 1.0 % @ 0.0186 ns, rise k=4 hold 1 | 1.0 % @ 0.0186 ns, rise k=4 hold 1 |
| sg13g2_dfrbp_1 (kit) | 0.0 % @ 0.0186 ns, rise k=4 hold 1 | 0.0 % @ 0.0186 ns, rise k=4 hold 1 | 0.0 % @ 0.0186 ns, rise k=4 hold 1 | 0.0 % @ 0.0186 ns, rise k=4 hold 1 | 0.1 % @ 0.0186 ns, rise k=4 hold 1 |
| lu_dlat_sg_x1 | 41.2 % ✗ @ 0.0954 ns, open k=1 hold 0 | 41.6 % ✗ @ 0.0954 ns, open k=1 hold 0 | 41.7 % ✗ @ 0.0954 ns, open k=1 hold 0 | 41.7 % ✗ @ 0.0954 ns, open k=1 hold 0 | 41.4 % ✗ @ 0.0954 ns, open k=1 hold 0 |
| lu_dlat_sg_x2 | 60.6 % ✗ @ 2.51 ns, open k=1 hold 0 | 63.9 % ✗ @ 2.51 ns, open k=1 hold 0 | 65.9 % ✗ @ 2.51 ns, open k=1 hold 0 | 69.8 % ✗ @ 2.51 ns, open k=1 hold 0 | 72.1 % ✗ @ 2.51 ns, open k=1 hold 0 |
| lu_dlatn_sg_x1 | 43.4 % ✗ @ 0.489 ns, open k=2 hold 0 | 43.7 % ✗ @ 0.0186 ns, open k=1 hold 0 | 43.8 % ✗ @ 0.0186 ns, open k=1 hold 0 | 43.6 % ✗ @ 0.0186 ns, open k=1 hold 0 | 43.2 % ✗ @ 0.0186 ns, open k=1 hold 0 |
| lu_dlatr_sg_x1 | 48.7 % ✗ @ 0.0954 ns, open k=1 hold 0 | 49.3 % ✗ @ 0.0954 ns, open k=1 hold 0 | 49.5 % ✗ @ 0.0954 ns, open k=1 hold 0 | 49.6 % ✗ @ 0.0954 ns, open k=1 hold 0 | 49.5 % ✗ @ 0.0954 ns, open k=1 hold 0 |
| lu_dlat_tg_x1 (dont_use) | 0.4 % @ 0.0186 ns, open k=4 hold 1 | 0.4 % @ 0.0186 ns, open k=4 hold 1 | 0.4 % @ 0.0186 ns, open k=4 hold 1 | 0.4 % @ 0.0186 ns, open k=4 hold 1 | 0.5 % @ 0.0186 ns, open k=4 hold 1 |
| sg13g2_dlhq_1 (kit) | 0.3 % @ 0.0186 ns, open k=4 hold 1 | 0.3 % @ 0.0186 ns, open k=4 hold 1 | 0.3 % @ 0.0186 ns, open k=4 hold 1 | 0.3 % @ 0.0186 ns, open k=4 hold 1 | 0.3 % @ 0.0186 ns, open k=4 hold 1 |

Per clock slew (worst over the temperatures, % of VDD, at the temperature):

| cell | 0.0186 ns | 0.0954 ns | 0.489 ns | 2.51 ns |
|---|---|---|---|---|
| lu_dff_sg_x1 (mapped) | 45.5 ✗ (125 °C) | 50.1 ✗ (125 °C) | 74.1 ✗ (-40 °C) | 99.5 ✗ (125 °C) |
| lu_dff_sgb_x1 | 0.4 (125 °C) | 0.1 (125 °C) | 0.0 (125 °C) | 0.0 (-40 °C) |
| lu_dff_tg_x1 (dont_use) | 1.0 (85 °C) | 0.7 (-40 °C) | 0.2 (-40 °C) | 0.1 (125 °C) |
| sg13g2_dfrbp_1 (kit) | 0.1 (125 °C) | 0.0 (125 °C) | 0.0 (125 °C) | 0.0 (125 °C) |
| lu_dlat_sg_x1 | 40.6 ✗ (85 °C) | 41.7 ✗ (27 °C) | 33.8 ✗ (0 °C) | 23.0 ✗ (-40 °C) |
| lu_dlat_sg_x2 | 37.3 ✗ (-40 °C) | 41.5 ✗ (125 °C) | 50.6 ✗ (27 °C) | 72.1 ✗ (125 °C) |
| lu_dlatn_sg_x1 | 43.8 ✗ (27 °C) | 43.7 ✗ (27 °C) | 43.6 ✗ (0 °C) | 37.8 ✗ (0 °C) |
| lu_dlatr_sg_x1 | 49.3 ✗ (125 °C) | 49.6 ✗ (85 °C) | 42.1 ✗ (0 °C) | 30.0 ✗ (-40 °C) |
| lu_dlat_tg_x1 (dont_use) | 0.5 (125 °C) | 0.1 (125 °C) | 0.0 (125 °C) | 0.0 (125 °C) |
| sg13g2_dlhq_1 (kit) | 0.3 (125 °C) | 0.1 (125 °C) | 0.1 (125 °C) | 0.2 (125 °C) |

### Clock→Q at 23.4 fF

rise / fall, ps; latches: GATE opening edge → Q.

| cell | -40 °C | 0 °C | 27 °C | 85 °C | 125 °C |
|---|---|---|---|---|---|
| lu_dff_sg_x1 (mapped) | 333.4 / 266.5 | 338.7 / 265.9 | 341.0 / 266.0 | 342.9 / 267.0 | 342.0 / 267.9 |
| lu_dff_sgb_x1 | 464.6 / 353.6 | 467.2 / 353.8 | 469.3 / 354.5 | 473.5 / 356.6 | 476.0 / 358.0 |
| lu_dff_tg_x1 (dont_use) | 330.5 / 358.5 | 332.0 / 358.2 | 333.6 / 358.5 | 337.6 / 359.6 | 340.1 / 360.3 |
| sg13g2_dfrbp_1 (kit) | 309.1 / 286.3 | 309.5 / 285.1 | 309.7 / 285.7 | 309.3 / 288.7 | 308.5 / 291.5 |
| lu_dlat_sg_x1 | 259.8 / 257.1 | 262.9 / 257.5 | 264.4 / 258.5 | 266.2 / 261.8 | 266.3 / 264.6 |
| lu_dlat_sg_x2 | 253.5 / 219.6 | 256.6 / 219.4 | 258.1 / 219.8 | 259.5 / 221.5 | 259.2 / 222.9 |
| lu_dlatn_sg_x1 | 327.0 / 322.4 | 332.1 / 324.8 | 334.4 / 326.8 | 336.6 / 330.9 | 336.0 / 333.3 |
| lu_dlatr_sg_x1 | 260.1 / 278.3 | 263.1 / 279.2 | 264.6 / 280.6 | 266.4 / 284.5 | 266.5 / 287.7 |
| lu_dlat_tg_x1 (dont_use) | 258.0 / 200.6 | 258.9 / 200.1 | 259.6 / 200.5 | 260.9 / 202.4 | 261.3 / 204.2 |
| sg13g2_dlhq_1 (kit) | 278.0 / 281.9 | 279.5 / 281.5 | 280.5 / 282.4 | 282.2 / 286.3 | 282.7 / 289.7 |

### Leakage

mean over the stored states (max), pW, VDD only.

| cell | -40 °C | 0 °C | 27 °C | 85 °C | 125 °C |
|---|---|---|---|---|---|
| lu_dff_sg_x1 (mapped) | 104.2 (123.8) | 187.3 (219.5) | 388.2 (447.0) | 3313.7 (3721.3) | 14484.6 (16022.8) |
| lu_dff_sgb_x1 | 136.2 (153.3) | 243.7 (261.0) | 500.7 (522.1) | 4215.8 (4724.6) | 18327.6 (20971.0) |
| lu_dff_tg_x1 (dont_use) | 63.0 (73.4) | 120.8 (135.1) | 265.4 (316.8) | 2366.1 (3104.8) | 10294.7 (13500.8) |
| sg13g2_dfrbp_1 (kit) | 128.3 (134.6) | 247.3 (269.3) | 548.8 (619.3) | 4951.6 (5767.4) | 21544.9 (25057.6) |
| lu_dlat_sg_x1 | 69.8 (79.8) | 121.4 (136.7) | 243.7 (268.5) | 2030.8 (2328.6) | 8956.4 (10788.7) |
| lu_dlat_sg_x2 | 84.6 (94.9) | 147.5 (164.0) | 297.0 (326.9) | 2491.3 (2707.9) | 10948.1 (11878.1) |
| lu_dlatn_sg_x1 | 79.1 (86.1) | 139.8 (145.8) | 284.5 (304.5) | 2388.7 (2621.3) | 10482.0 (11504.1) |
| lu_dlatr_sg_x1 | 76.5 (99.1) | 140.8 (175.7) | 300.9 (359.1) | 2656.9 (2998.9) | 11690.9 (12896.1) |
| lu_dlat_tg_x1 (dont_use) | 34.0 (41.5) | 65.5 (74.2) | 145.0 (167.1) | 1307.0 (1545.8) | 5696.9 (6685.6) |
| sg13g2_dlhq_1 (kit) | 91.3 (103.2) | 167.0 (179.2) | 352.0 (404.9) | 3040.2 (3695.6) | 13161.4 (16059.4) |

### Setup

data rise / fall, ps.

| cell | -40 °C | 0 °C | 27 °C | 85 °C | 125 °C |
|---|---|---|---|---|---|
| lu_dff_sg_x1 (mapped) | 18.8 / 61.6 | 19.5 / 64.5 | 19.6 / 65.5 | 19.7 / 65.7 | 19.8 / 64.8 |
| lu_dff_sgb_x1 | -27.6 / 31.8 | -28.8 / 33.8 | -29.6 / 34.5 | -30.5 / 34.8 | -30.7 / 34.3 |
| lu_dff_tg_x1 (dont_use) | -9.5 / 30.8 | -9.3 / 30.5 | -9.9 / 30.5 | -10.7 / 29.0 | -11.6 / 28.6 |
| sg13g2_dfrbp_1 (kit) | 159.4 / 150.2 | 159.3 / 150.9 | 160.3 / 150.9 | 164.4 / 149.3 | 167.7 / 147.7 |
| lu_dlat_sg_x1 | 160.7 / 126.0 | 161.0 / 128.0 | 161.8 / 129.1 | 162.5 / 133.1 | 163.7 / 136.2 |
| lu_dlat_sg_x2 | 156.0 / 95.5 | 157.0 / 96.9 | 157.5 / 97.7 | 158.3 / 100.1 | 158.8 / 102.2 |
| lu_dlatn_sg_x1 | 82.9 / 63.4 | 85.5 / 65.5 | 86.6 / 66.9 | 87.9 / 69.9 | 88.4 / 70.7 |
| lu_dlatr_sg_x1 | 186.5 / 151.4 | 187.1 / 154.0 | 188.0 / 155.9 | 190.6 / 159.0 | 192.1 / 161.9 |
| lu_dlat_tg_x1 (dont_use) | 84.5 / 125.3 | 82.7 / 123.1 | 82.1 / 120.9 | 81.6 / 116.8 | 81.1 / 114.6 |
| sg13g2_dlhq_1 (kit) | 136.1 / 46.8 | 134.8 / 46.4 | 134.3 / 46.7 | 133.7 / 47.7 | 133.5 / 49.3 |

### Hold

data rise / fall, ps.

| cell | -40 °C | 0 °C | 27 °C | 85 °C | 125 °C |
|---|---|---|---|---|---|
| lu_dff_sg_x1 (mapped) | 13.0 / -14.8 | 12.4 / -16.6 | 11.7 / -17.5 | 10.1 / -18.6 | 8.8 / -17.9 |
| lu_dff_sgb_x1 | 48.0 / 6.9 | 46.1 / 5.0 | 45.1 / 3.8 | 42.9 / 3.3 | 41.1 / 3.4 |
| lu_dff_tg_x1 (dont_use) | 67.1 / -0.5 | 65.2 / -0.9 | 64.1 / -0.7 | 62.5 / 0.4 | 62.5 / 2.4 |
| sg13g2_dfrbp_1 (kit) | -67.8 / -39.6 | -70.8 / -44.4 | -73.0 / -46.4 | -77.0 / -48.6 | -79.2 / -49.1 |
| lu_dlat_sg_x1 | -56.9 / -47.7 | -56.2 / -47.7 | -56.2 / -47.0 | -56.9 / -46.3 | -58.3 / -45.6 |
| lu_dlat_sg_x2 | -51.9 / -38.5 | -51.2 / -37.8 | -51.9 / -37.1 | -52.6 / -35.7 | -54.0 / -35.0 |
| lu_dlatn_sg_x1 | 12.2 / 21.4 | 12.2 / 20.7 | 12.2 / 20.7 | 12.9 / 22.1 | 13.6 / 24.2 |
| lu_dlatr_sg_x1 | -82.3 / -87.9 | -81.5 / -88.6 | -82.3 / -88.6 | -83.0 / -87.2 | -84.4 / -85.8 |
| lu_dlat_tg_x1 (dont_use) | -61.1 / -106.9 | -60.4 / -104.1 | -60.4 / -102.7 | -59.7 / -98.5 | -59.0 / -95.6 |
| sg13g2_dlhq_1 (kit) | -121.0 / -32.9 | -120.3 / -32.9 | -121.0 / -33.6 | -121.0 / -35.7 | -121.7 / -37.1 |

### Vmin

V, bench.vmin.

| cell | -40 °C | 0 °C | 27 °C | 85 °C | 125 °C |
|---|---|---|---|---|---|
| lu_dff_sg_x1 (mapped) | 0.523 | 0.495 | 0.473 | 0.424 | 0.381 |
| lu_dff_sgb_x1 | 0.545 | 0.516 | 0.498 | 0.449 | 0.413 |
| lu_dff_tg_x1 (dont_use) | 0.523 | 0.495 | 0.473 | 0.424 | 0.381 |
| sg13g2_dfrbp_1 (kit) | 0.577 | 0.552 | 0.534 | 0.488 | 0.452 |
| lu_dlat_sg_x1 | 0.509 | 0.481 | 0.459 | 0.409 | 0.370 |
| lu_dlat_sg_x2 | 0.495 | 0.473 | 0.452 | 0.402 | 0.363 |
| lu_dlatn_sg_x1 | 0.505 | 0.481 | 0.459 | 0.409 | 0.370 |
| lu_dlatr_sg_x1 | 0.509 | 0.481 | 0.459 | 0.409 | 0.370 |
| lu_dlat_tg_x1 (dont_use) | 0.498 | 0.470 | 0.449 | 0.395 | 0.356 |
| sg13g2_dlhq_1 (kit) | 0.513 | 0.484 | 0.466 | 0.417 | 0.377 |

### Slowest clock edge still captured (flip-flops)

20-80 % clock slew, seq_clkslew.slowest (2 rounds).

| cell | -40 °C | 0 °C | 27 °C | 85 °C | 125 °C |
|---|---|---|---|---|---|
| lu_dff_sg_x1 (mapped) | 4.05 ns (fails at 4.37) | 3.49 ns (fails at 3.76) | 3 ns (fails at 3.23) | 2.62 ns (fails at 2.8) | 2.44 ns (fails at 2.62) |
| lu_dff_sgb_x1 | ≥ 100 ns | 50.8 ns (fails at 54.8) | 68.6 ns (fails at 74) | 59.1 ns (fails at 63.7) | 54.8 ns (fails at 59.1) |
| lu_dff_tg_x1 (dont_use) | 59.1 ns (fails at 63.7) | ≥ 100 ns | ≥ 100 ns | 47.1 ns (fails at 50.8) | ≥ 100 ns |
| sg13g2_dfrbp_1 (kit) | ≥ 100 ns | ≥ 100 ns | ≥ 100 ns | ≥ 100 ns | ≥ 100 ns |

### Energy per cycle at 10 % data activity

Not measured in this run (`--no-energy`).

