# Flip-flops and latches over temperature against the kit

Made by: `python -m lugate.char.ff_report --report reports/flipflops.md --resume` (2258 s on 2 ngspice slots; `make char-flipflops`; 0 (cell, temperature, figure) results reused from build/ff_report, 370 run).

Cells: the designs of lugate.cells.seq_designs (flip-flops: kind dff_*; latches: latch_*), against sg13g2_dfrbp_1 (flip-flops, RESET_B held high) and sg13g2_dlhq_1 (latches); (mapped) = seq_designs.MAPPED_FF, (dont_use) = seq_designs.DONT_USE. Every cell built from its PCell or cut from the kit GDS and extracted with kpex 2.5D CC, kpex LVS matched. tt models (cornerMOSlv.lib mos_tt), VDD 1.20 V. Benches: glitch: lugate.char.glitch (its own decks: ideal clock ramps at the clock slews read from lib/lugate_typ_1p20V_27C.lib — the fastest slew index to max_transition in 4 geometric steps, the library defaults for the kit cells, which are the same values — at the lightest load index only); slowest clock edge: lugate.char.seq_clkslew.slowest (two-stage shift register, grid then 2 bisection rounds); clock→Q, setup, hold, leakage, Vmin: lugate.char.bench (clock and data slews 0.0966 ns, clock→Q at 23.4 fF, constraints by 10 % clock→Q push-out to 1 ps at 23.4 fF; leakage from VDD per forced stored state; Vmin: 20 ns period pattern, 3 rounds of 8 supplies); energy: lugate.char.activity.energy at 10 % data activity.

## Where the all-static design holds up

All-static cells (static logic gates only, no transmission gate or clocked inverter): lu_dff_sg_x1, lu_dff_sgb_x1, lu_dlat_sg_x1, lu_dlat_sg_x2, lu_dlatn_sg_x1 and lu_dlatr_sg_x1. Written from the tables below by lugate.char.ff_report.summary.

On the glitch bench (lightest load, every clock slew, tt 1.20 V, -40 °C to 125 °C) Q stays within 10 % of VDD at every temperature in lu_dff_sg_x1 (worst 5.9 % at -40 °C), lu_dff_sgb_x1 (worst 0.4 % at 125 °C), lu_dff_tg_x1 (worst 1.0 % at 85 °C), sg13g2_dfrbp_1 (worst 0.1 % at 125 °C), lu_dlat_sg_x1 (worst 4.3 % at 125 °C), lu_dlat_sg_x2 (worst 6.8 % at 85 °C), lu_dlatn_sg_x1 (worst 6.4 % at 125 °C), lu_dlatr_sg_x1 (worst 5.9 % at 125 °C), lu_dlat_tg_x1 (worst 0.5 % at 125 °C) and sg13g2_dlhq_1 (worst 0.3 % at 125 °C). Against their kit reference (worst of rise/fall clk→Q at 23.4 fF, for latches GATE→Q; mean leakage) the all-static cells measure lu_dff_sg_x1 vs sg13g2_dfrbp_1: clk→Q 1.33× at -40 °C (411.1 vs 309.1 ps) and 1.37× at 125 °C (423.6 vs 308.5 ps), leakage 0.69× at -40 °C (89.0 vs 128.3 pW) and 0.59× at 125 °C (12714.9 vs 21544.9 pW); lu_dff_sgb_x1 vs sg13g2_dfrbp_1: clk→Q 1.50× at -40 °C (464.6 vs 309.1 ps) and 1.54× at 125 °C (476.0 vs 308.5 ps), leakage 1.06× at -40 °C (136.2 vs 128.3 pW) and 0.85× at 125 °C (18327.6 vs 21544.9 pW); lu_dlat_sg_x1 vs sg13g2_dlhq_1: clk→Q 1.17× at -40 °C (329.6 vs 281.9 ps) and 1.17× at 125 °C (339.2 vs 289.7 ps), leakage 0.74× at -40 °C (67.1 vs 91.3 pW) and 0.77× at 125 °C (10087.0 vs 13161.4 pW); lu_dlat_sg_x2 vs sg13g2_dlhq_1: clk→Q 1.15× at -40 °C (323.6 vs 281.9 ps) and 1.15× at 125 °C (333.4 vs 289.7 ps), leakage 0.73× at -40 °C (67.0 vs 91.3 pW) and 0.81× at 125 °C (10713.4 vs 13161.4 pW); lu_dlatn_sg_x1 vs sg13g2_dlhq_1: clk→Q 1.16× at -40 °C (328.0 vs 281.9 ps) and 1.17× at 125 °C (340.1 vs 289.7 ps), leakage 0.80× at -40 °C (72.8 vs 91.3 pW) and 0.84× at 125 °C (11100.4 vs 13161.4 pW); lu_dlatr_sg_x1 vs sg13g2_dlhq_1: clk→Q 1.17× at -40 °C (331.0 vs 281.9 ps) and 1.18× at 125 °C (341.5 vs 289.7 ps), leakage 0.98× at -40 °C (89.3 vs 91.3 pW) and 1.19× at 125 °C (15683.8 vs 13161.4 pW).

## Tables

### Glitch on Q

largest excursion of Q from the rail it must hold, % of VDD (✗: ≥ 10 %), over the clock slews at the lightest load; @ the slew and window where it occurred.

| cell | -40 °C | 0 °C | 27 °C | 85 °C | 125 °C |
|---|---|---|---|---|---|
| lu_dff_sg_x1 (mapped) | 5.9 % @ 0.0186 ns, fall k=1 hold 0 | 5.3 % @ 0.0954 ns, fall k=6 hold 0 | 4.9 % @ 0.0954 ns, fall k=6 hold 0 | 4.2 % @ 0.0954 ns, fall k=2 hold 0 (D != Q) | 3.7 % @ 0.0954 ns, fall k=2 hold 0 (D != Q) |
| lu_dff_sgb_x1 | 0.4 % @ 0.0186 ns, rise k=4 hold 1 | 0.4 % @ 0.0186 ns, rise k=4 hold 1 | 0.4 % @ 0.0186 ns, rise k=4 hold 1 | 0.4 % @ 0.0186 ns, fall k=5 hold 1 (D != Q) | 0.4 % @ 0.0186 ns, fall k=4 hold 1 |
| lu_dff_tg_x1 (dont_use) | 1.0 % @ 0.0186 ns, rise k=4 hold 1 | 1.0 % @ 0.0186 ns, rise k=4 hold 1 | 1.0 % @ 0.0186 ns, rise k=4 hold 1 | 1.0 % @ 0.0186 ns, rise k=4 hold 1 | 1.0 % @ 0.0186 ns, rise k=4 hold 1 |
| sg13g2_dfrbp_1 (kit) | 0.0 % @ 0.0186 ns, rise k=4 hold 1 | 0.0 % @ 0.0186 ns, rise k=4 hold 1 | 0.0 % @ 0.0186 ns, rise k=4 hold 1 | 0.0 % @ 0.0186 ns, rise k=4 hold 1 | 0.1 % @ 0.0186 ns, rise k=4 hold 1 |
| lu_dlat_sg_x1 | 3.7 % @ 0.0186 ns, open k=1 hold 0 | 3.7 % @ 0.0186 ns, open k=1 hold 0 | 3.7 % @ 0.0186 ns, open k=1 hold 0 | 4.0 % @ 0.0186 ns, open k=1 hold 0 | 4.3 % @ 0.0186 ns, open k=1 hold 0 |
| lu_dlat_sg_x2 | 6.6 % @ 0.0954 ns, close k=1 hold 0 | 6.7 % @ 0.0954 ns, close k=1 hold 0 | 6.8 % @ 0.0186 ns, close k=1 hold 0 | 6.8 % @ 0.0186 ns, close k=1 hold 0 | 6.8 % @ 0.0186 ns, close k=1 hold 0 |
| lu_dlatn_sg_x1 | 5.5 % @ 0.0954 ns, close k=1 hold 0 | 5.6 % @ 0.0954 ns, close k=1 hold 0 | 5.7 % @ 0.0186 ns, close k=1 hold 0 | 6.0 % @ 0.0186 ns, close k=1 hold 0 | 6.4 % @ 0.0954 ns, close k=1 hold 0 |
| lu_dlatr_sg_x1 | 4.4 % @ 0.0954 ns, close k=6 hold 0 | 4.7 % @ 0.0186 ns, close k=6 hold 0 | 4.9 % @ 0.0186 ns, close k=6 hold 0 | 5.5 % @ 0.0186 ns, close k=6 hold 0 | 5.9 % @ 0.489 ns, close k=1 hold 0 |
| lu_dlat_tg_x1 (dont_use) | 0.4 % @ 0.0186 ns, open k=4 hold 1 | 0.4 % @ 0.0186 ns, open k=4 hold 1 | 0.4 % @ 0.0186 ns, open k=4 hold 1 | 0.4 % @ 0.0186 ns, open k=4 hold 1 | 0.5 % @ 0.0186 ns, open k=4 hold 1 |
| sg13g2_dlhq_1 (kit) | 0.3 % @ 0.0186 ns, open k=4 hold 1 | 0.3 % @ 0.0186 ns, open k=4 hold 1 | 0.3 % @ 0.0186 ns, open k=4 hold 1 | 0.3 % @ 0.0186 ns, open k=4 hold 1 | 0.3 % @ 0.0186 ns, open k=4 hold 1 |

Per clock slew (worst over the temperatures, % of VDD, at the temperature):

| cell | 0.0186 ns | 0.0954 ns | 0.489 ns | 2.51 ns |
|---|---|---|---|---|
| lu_dff_sg_x1 (mapped) | 5.9 (-40 °C) | 5.9 (-40 °C) | 5.5 (-40 °C) | 3.2 (-40 °C) |
| lu_dff_sgb_x1 | 0.4 (125 °C) | 0.1 (125 °C) | 0.0 (125 °C) | 0.0 (-40 °C) |
| lu_dff_tg_x1 (dont_use) | 1.0 (85 °C) | 0.7 (-40 °C) | 0.2 (-40 °C) | 0.1 (125 °C) |
| sg13g2_dfrbp_1 (kit) | 0.1 (125 °C) | 0.0 (125 °C) | 0.0 (125 °C) | 0.0 (125 °C) |
| lu_dlat_sg_x1 | 4.3 (125 °C) | 4.0 (125 °C) | 2.7 (125 °C) | 1.3 (125 °C) |
| lu_dlat_sg_x2 | 6.8 (85 °C) | 6.8 (27 °C) | 4.8 (27 °C) | 1.4 (125 °C) |
| lu_dlatn_sg_x1 | 6.3 (125 °C) | 6.4 (125 °C) | 5.0 (125 °C) | 2.8 (125 °C) |
| lu_dlatr_sg_x1 | 5.9 (125 °C) | 5.7 (125 °C) | 5.9 (125 °C) | 4.3 (125 °C) |
| lu_dlat_tg_x1 (dont_use) | 0.5 (125 °C) | 0.1 (125 °C) | 0.0 (125 °C) | 0.0 (125 °C) |
| sg13g2_dlhq_1 (kit) | 0.3 (125 °C) | 0.1 (125 °C) | 0.1 (125 °C) | 0.2 (125 °C) |

### Clock→Q at 23.4 fF

rise / fall, ps; latches: GATE opening edge → Q.

| cell | -40 °C | 0 °C | 27 °C | 85 °C | 125 °C |
|---|---|---|---|---|---|
| lu_dff_sg_x1 (mapped) | 411.1 / 269.3 | 416.9 / 268.1 | 419.8 / 267.6 | 423.3 / 266.5 | 423.6 / 265.5 |
| lu_dff_sgb_x1 | 464.6 / 353.6 | 467.2 / 353.8 | 469.3 / 354.5 | 473.5 / 356.6 | 476.0 / 358.0 |
| lu_dff_tg_x1 (dont_use) | 330.5 / 358.5 | 332.0 / 358.2 | 333.6 / 358.5 | 337.6 / 359.6 | 340.1 / 360.3 |
| sg13g2_dfrbp_1 (kit) | 309.1 / 286.3 | 309.5 / 285.1 | 309.7 / 285.7 | 309.3 / 288.7 | 308.5 / 291.5 |
| lu_dlat_sg_x1 | 329.6 / 219.3 | 333.3 / 219.1 | 335.4 / 219.8 | 338.4 / 222.5 | 339.2 / 224.8 |
| lu_dlat_sg_x2 | 323.6 / 207.5 | 327.3 / 207.0 | 329.5 / 207.1 | 332.6 / 207.9 | 333.4 / 208.5 |
| lu_dlatn_sg_x1 | 328.0 / 278.5 | 333.4 / 280.6 | 336.1 / 282.3 | 339.6 / 286.1 | 340.1 / 288.5 |
| lu_dlatr_sg_x1 | 331.0 / 247.9 | 334.7 / 248.3 | 336.9 / 249.5 | 340.4 / 253.0 | 341.5 / 256.0 |
| lu_dlat_tg_x1 (dont_use) | 258.0 / 200.6 | 258.9 / 200.1 | 259.6 / 200.5 | 260.9 / 202.4 | 261.3 / 204.2 |
| sg13g2_dlhq_1 (kit) | 278.0 / 281.9 | 279.5 / 281.5 | 280.5 / 282.4 | 282.2 / 286.3 | 282.7 / 289.7 |

### Leakage

mean over the stored states (max), pW, VDD only.

| cell | -40 °C | 0 °C | 27 °C | 85 °C | 125 °C |
|---|---|---|---|---|---|
| lu_dff_sg_x1 (mapped) | 89.0 (112.9) | 161.1 (187.1) | 336.5 (361.9) | 2902.3 (3794.6) | 12714.9 (17278.2) |
| lu_dff_sgb_x1 | 136.2 (153.3) | 243.7 (261.0) | 500.7 (522.1) | 4215.8 (4724.6) | 18327.6 (20971.0) |
| lu_dff_tg_x1 (dont_use) | 63.0 (73.4) | 120.8 (135.1) | 265.4 (316.8) | 2366.1 (3104.8) | 10294.7 (13500.8) |
| sg13g2_dfrbp_1 (kit) | 128.3 (134.6) | 247.3 (269.3) | 548.8 (619.3) | 4951.6 (5767.4) | 21544.9 (25057.6) |
| lu_dlat_sg_x1 | 67.1 (81.8) | 122.7 (141.2) | 259.4 (281.0) | 2276.9 (2599.4) | 10087.0 (11883.9) |
| lu_dlat_sg_x2 | 67.0 (86.0) | 125.0 (145.1) | 270.5 (299.2) | 2427.4 (2883.6) | 10713.4 (12816.6) |
| lu_dlatn_sg_x1 | 72.8 (91.3) | 133.0 (147.2) | 282.7 (312.5) | 2501.6 (3062.8) | 11100.4 (13693.9) |
| lu_dlatr_sg_x1 | 89.3 (105.5) | 170.9 (200.1) | 381.1 (447.6) | 3527.4 (4245.4) | 15683.8 (18843.7) |
| lu_dlat_tg_x1 (dont_use) | 34.0 (41.5) | 65.5 (74.2) | 145.0 (167.1) | 1307.0 (1545.8) | 5696.9 (6685.6) |
| sg13g2_dlhq_1 (kit) | 91.3 (103.2) | 167.0 (179.2) | 352.0 (404.9) | 3040.2 (3695.6) | 13161.4 (16059.4) |

### Setup

data rise / fall, ps.

| cell | -40 °C | 0 °C | 27 °C | 85 °C | 125 °C |
|---|---|---|---|---|---|
| lu_dff_sg_x1 (mapped) | 7.2 / 206.1 | 6.0 / 210.0 | 5.4 / 212.3 | 4.3 / 214.7 | 4.0 / 215.8 |
| lu_dff_sgb_x1 | -27.6 / 31.8 | -28.8 / 33.8 | -29.6 / 34.5 | -30.5 / 34.8 | -30.7 / 34.3 |
| lu_dff_tg_x1 (dont_use) | -9.5 / 30.8 | -9.3 / 30.5 | -9.9 / 30.5 | -10.7 / 29.0 | -11.6 / 28.6 |
| sg13g2_dfrbp_1 (kit) | 159.4 / 150.2 | 159.3 / 150.9 | 160.3 / 150.9 | 164.4 / 149.3 | 167.7 / 147.7 |
| lu_dlat_sg_x1 | -8.3 / 34.8 | -6.2 / 33.6 | -4.8 / 32.7 | -1.0 / 32.0 | 3.1 / 31.1 |
| lu_dlat_sg_x2 | -6.7 / 44.5 | -5.6 / 43.3 | -4.5 / 42.3 | -1.3 / 40.5 | 1.9 / 38.9 |
| lu_dlatn_sg_x1 | 97.0 / -9.7 | 99.9 / -9.4 | 101.1 / -9.3 | 105.3 / -10.4 | 107.1 / -11.7 |
| lu_dlatr_sg_x1 | -30.8 / 60.3 | -29.6 / 59.8 | -28.0 / 59.5 | -20.9 / 57.6 | -15.4 / 56.6 |
| lu_dlat_tg_x1 (dont_use) | 84.5 / 125.3 | 82.7 / 123.1 | 82.1 / 120.9 | 81.6 / 116.8 | 81.1 / 114.6 |
| sg13g2_dlhq_1 (kit) | 136.1 / 46.8 | 134.8 / 46.4 | 134.3 / 46.7 | 133.7 / 47.7 | 133.5 / 49.3 |

### Hold

data rise / fall, ps.

| cell | -40 °C | 0 °C | 27 °C | 85 °C | 125 °C |
|---|---|---|---|---|---|
| lu_dff_sg_x1 (mapped) | 30.1 / -157.5 | 29.3 / -162.0 | 28.5 / -164.4 | 26.1 / -169.1 | 23.7 / -170.8 |
| lu_dff_sgb_x1 | 48.0 / 6.9 | 46.1 / 5.0 | 45.1 / 3.8 | 42.9 / 3.3 | 41.1 / 3.4 |
| lu_dff_tg_x1 (dont_use) | 67.1 / -0.5 | 65.2 / -0.9 | 64.1 / -0.7 | 62.5 / 0.4 | 62.5 / 2.4 |
| sg13g2_dfrbp_1 (kit) | -67.8 / -39.6 | -70.8 / -44.4 | -73.0 / -46.4 | -77.0 / -48.6 | -79.2 / -49.1 |
| lu_dlat_sg_x1 | 115.9 / 27.7 | 118.7 / 30.6 | 120.1 / 32.7 | 121.5 / 37.6 | 121.5 / 41.1 |
| lu_dlat_sg_x2 | 125.7 / 9.4 | 129.3 / 12.2 | 130.7 / 14.3 | 133.5 / 18.6 | 134.9 / 22.1 |
| lu_dlatn_sg_x1 | 3.1 / 82.7 | 3.1 / 84.1 | 3.1 / 85.6 | 3.1 / 90.5 | 4.5 / 94.7 |
| lu_dlatr_sg_x1 | 139.1 / -19.5 | 142.7 / -18.1 | 144.8 / -16.7 | 146.9 / -13.2 | 147.6 / -10.3 |
| lu_dlat_tg_x1 (dont_use) | -61.1 / -106.9 | -60.4 / -104.1 | -60.4 / -102.7 | -59.7 / -98.5 | -59.0 / -95.6 |
| sg13g2_dlhq_1 (kit) | -121.0 / -32.9 | -120.3 / -32.9 | -121.0 / -33.6 | -121.0 / -35.7 | -121.7 / -37.4 |

### Vmin

V, bench.vmin.

| cell | -40 °C | 0 °C | 27 °C | 85 °C | 125 °C |
|---|---|---|---|---|---|
| lu_dff_sg_x1 (mapped) | 0.570 | 0.541 | 0.520 | 0.470 | 0.456 |
| lu_dff_sgb_x1 | 0.545 | 0.516 | 0.498 | 0.449 | 0.413 |
| lu_dff_tg_x1 (dont_use) | 0.523 | 0.495 | 0.473 | 0.424 | 0.381 |
| sg13g2_dfrbp_1 (kit) | 0.577 | 0.552 | 0.534 | 0.488 | 0.452 |
| lu_dlat_sg_x1 | 0.509 | 0.449 | 0.434 | 0.402 | 0.345 |
| lu_dlat_sg_x2 | 0.481 | 0.449 | 0.452 | 0.374 | 0.367 |
| lu_dlatn_sg_x1 | 0.509 | 0.477 | 0.452 | 0.406 | 0.363 |
| lu_dlatr_sg_x1 | 0.498 | 0.481 | 0.441 | 0.395 | 0.335 |
| lu_dlat_tg_x1 (dont_use) | 0.498 | 0.470 | 0.449 | 0.395 | 0.356 |
| sg13g2_dlhq_1 (kit) | 0.513 | 0.484 | 0.466 | 0.417 | 0.377 |

### Energy per cycle at 10 % data activity

from VDD (clock source), fJ/cycle.

| cell | -40 °C | 0 °C | 27 °C | 85 °C | 125 °C |
|---|---|---|---|---|---|
| lu_dff_sg_x1 (mapped) | 37.04 (0.95) | 37.20 (0.92) | 37.36 (0.90) | 37.86 (0.87) | 38.40 (0.86) |
| lu_dff_sgb_x1 | 44.07 (0.94) | 44.23 (0.93) | 44.38 (0.92) | 44.87 (0.91) | 45.40 (0.91) |
| lu_dff_tg_x1 (dont_use) | 24.57 (1.03) | 24.55 (1.01) | 24.57 (1.00) | 24.71 (0.98) | 24.92 (0.97) |
| sg13g2_dfrbp_1 (kit) | 27.65 (1.40) | 27.66 (1.38) | 27.72 (1.36) | 27.99 (1.33) | 28.39 (1.31) |
| lu_dlat_sg_x1 | 28.24 (0.99) | 28.33 (0.97) | 28.45 (0.95) | 28.86 (0.93) | 29.31 (0.91) |
| lu_dlat_sg_x2 | 28.23 (0.98) | 28.35 (0.95) | 28.47 (0.93) | 28.89 (0.91) | 29.37 (0.89) |
| lu_dlatn_sg_x1 | 29.91 (0.87) | 30.05 (0.86) | 30.17 (0.85) | 30.55 (0.83) | 30.94 (0.82) |
| lu_dlatr_sg_x1 | 34.21 (1.09) | 34.34 (1.07) | 34.51 (1.06) | 35.14 (1.04) | 35.86 (1.02) |
| lu_dlat_tg_x1 (dont_use) | 5.54 (0.98) | 5.56 (0.96) | 5.60 (0.95) | 5.71 (0.91) | 5.85 (0.89) |
| sg13g2_dlhq_1 (kit) | 21.41 (1.17) | 21.43 (1.15) | 21.47 (1.14) | 21.68 (1.11) | 21.97 (1.09) |

### Slowest clock edge still captured (flip-flops)

20-80 % clock slew, seq_clkslew.slowest (2 rounds).

| cell | -40 °C | 0 °C | 27 °C | 85 °C | 125 °C |
|---|---|---|---|---|---|
| lu_dff_sg_x1 (mapped) | 32.3 ns (fails at 34.9) | 30 ns (fails at 32.3) | 37.6 ns (fails at 40.5) | 28 ns (fails at 30) | 30 ns (fails at 32.3) |
| lu_dff_sgb_x1 | ≥ 100 ns | 50.8 ns (fails at 54.8) | 68.6 ns (fails at 74) | 59.1 ns (fails at 63.7) | 54.8 ns (fails at 59.1) |
| lu_dff_tg_x1 (dont_use) | 59.1 ns (fails at 63.7) | ≥ 100 ns | ≥ 100 ns | 47.1 ns (fails at 50.8) | ≥ 100 ns |
| sg13g2_dfrbp_1 (kit) | ≥ 100 ns | ≥ 100 ns | ≥ 100 ns | ≥ 100 ns | ≥ 100 ns |

