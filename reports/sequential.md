# Sequential cells against the kit (extracted against extracted)

Made by: `python -m lugate.char.seq_report --corners all --report reports/sequential.md --resume` (1429 s on 4 cores; `make char-seq`, corners added by `make char-seq-corners`).

Every cell extracted with kpex 2.5D CC; kpex's LVS matched on every cell (lugate cells built from their PCells by lugate.build.write_cell, kit cells cut from the kit GDS/CDL). Kit models cornerMOSlv.lib. Supplies as the kit Liberty corners: tt 1.20 V, ss 1.08 V, ff 1.32 V. Benches: src/lugate/char/bench.py (ideal linear ramps, slews 20-80 %, delays 50 %). Clock and data slew 0.0966 ns; clock->Q at loads 0.001 and 0.0234 pF (for latches: GATE opening edge -> Q, data settled); setup/hold: 10 % clock->Q push-out criterion, 1 ps resolution, load 0.0234 pF; leakage: mean and worst over the forced stored states (.op, each state's Q checked), VDD current only; energy: from VDD per clock cycle, 5 ns period, load 0.001 pF, 'toggle' = D changes every cycle, 'idle' = D constant (clock source energy separate); Vmin: bench.vmin, 7-cycle pattern at 20 ns period, sampled outputs within 10 % of the rail, 3 rounds of 8 supplies over 0.1-1.32 V. RESET_B of dfrbp_1 / lu_dlatr_sg_x1 held high.

## Check of the Vmin bench on sg13g2_dfrbp_1 first

reports/seq_sizing.md saw dfrbp_1 fail its own slow Vmin bench (200 ns period, 2 ns ramps) at some supplies in 0.9-1.2 V. Here bench.vmin's deck (20 ns period, 0.0966 ns slews) is run on extracted dfrbp_1 at every supply of a fine grid: if pass/fail is monotonic in VDD, the bracketing search of bench.vmin is valid.

- sg13g2_dfrbp_1 at tt_1.20V_27C: 35 supplies 0.30-1.32 V; fails at 8 (highest failing 0.510 V)
  lowest passing 0.540 V; every supply above it passes: yes (monotonic)
  scan: 0.30✗ 0.33✗ 0.36✗ 0.39✗ 0.42✗ 0.45✗ 0.48✗ 0.51✗ 0.54 0.57 0.60 0.63 0.66 0.69 0.72 0.75 0.78 0.81 0.84 0.87 0.90 0.93 0.96 0.99 1.02 1.05 1.08 1.11 1.14 1.17 1.20 1.23 1.26 1.29 1.32
- sg13g2_dfrbp_1 at ss_1.08V_125C: 35 supplies 0.30-1.32 V; fails at 8 (highest failing 0.510 V)
  lowest passing 0.540 V; every supply above it passes: yes (monotonic)
  scan: 0.30✗ 0.33✗ 0.36✗ 0.39✗ 0.42✗ 0.45✗ 0.48✗ 0.51✗ 0.54 0.57 0.60 0.63 0.66 0.69 0.72 0.75 0.78 0.81 0.84 0.87 0.90 0.93 0.96 0.99 1.02 1.05 1.08 1.11 1.14 1.17 1.20 1.23 1.26 1.29 1.32

Found: on this bench dfrbp_1 passes at every supply from its lowest passing one up to 1.32 V at both corners, so bench.vmin's search is valid for it and its Vmin figures below are used. The 0.9-1.2 V failures of the slow bench in reports/seq_sizing.md do not appear here; their cause in that bench is not diagnosed here.

## Flip-flops: lu_dff_sg_x1, lu_dff_sgb_x1, lu_dff_tg_x1 vs sg13g2_dfrbp_1

| cell | corner | clk→Q r/f ps @1 fF | clk→Q r/f ps @23.4 fF | setup r/f ps | hold r/f ps | leakage mean/max pW | E toggle/idle fJ (clock src toggle) | Vmin V | sites | µm² |
|---|---|---|---|---|---|---|---|---|---|---|
| lu_dff_sg_x1 | tt_1.20V_27C | 141.0/211.8 | 341.0/266.0 | 19.6/65.5 | 11.7/-17.5 | 388.2/447.0 | 46.10/57.10 (1.59) | 0.473 | 19 | 34.47 |
| sg13g2_dfrbp_1 | tt_1.20V_27C | 243.2/229.9 | 309.7/285.7 | 160.3/150.9 | -73.0/-46.4 | 548.8/619.3 | 59.58/24.12 (1.22) | 0.534 | 29 | 52.62 |
| lu_dff_sgb_x1 | tt_1.20V_27C | 400.6/295.2 | 469.3/354.5 | -29.6/34.5 | 45.1/3.8 | 500.7/522.1 | 60.44/62.50 (1.16) | 0.498 | 23 | 41.73 |
| lu_dff_tg_x1 | tt_1.20V_27C | 234.7/246.9 | 333.6/358.5 | -9.9/30.5 | 64.1/-0.7 | 265.4/316.8 | 41.41/23.32 (0.91) | 0.473 | 19 | 34.47 |
| lu_dff_sg_x1 | ss_1.08V_125C | 207.6/315.6 | 522.0/402.4 | 32.9/111.1 | 20.8/-30.8 | 1944.6/2126.2 | 36.91/45.30 (1.47) | 0.466 | 19 | 34.47 |
| sg13g2_dfrbp_1 | ss_1.08V_125C | 363.1/347.8 | 466.6/439.1 | 260.8/241.2 | -93.2/-57.6 | 2779.7/3137.5 | 47.72/19.37 (1.12) | 0.537 | 29 | 52.62 |
| lu_dff_sgb_x1 | ss_1.08V_125C | 616.1/448.9 | 723.4/545.3 | -39.8/58.7 | 70.4/4.2 | 2429.4/3053.4 | 48.06/49.54 (1.06) | 0.495 | 23 | 41.73 |
| lu_dff_tg_x1 | ss_1.08V_125C | 356.4/371.5 | 512.4/549.3 | -21.9/39.4 | 93.6/2.1 | 1326.0/1686.7 | 33.27/18.80 (0.82) | 0.470 | 19 | 34.47 |
| lu_dff_sg_x1 | ff_1.32V_m40C | 96.7/146.3 | 222.0/182.3 | 12.6/36.3 | 6.0/-8.2 | 696.2/808.3 | 57.35/71.77 (1.63) | 0.452 | 19 | 34.47 |
| sg13g2_dfrbp_1 | ff_1.32V_m40C | 166.9/161.3 | 209.9/198.5 | 111.0/96.6 | -59.4/-35.6 | 924.2/1008.6 | 75.08/30.38 (1.24) | 0.502 | 29 | 52.62 |
| lu_dff_sgb_x1 | ff_1.32V_m40C | 271.0/199.7 | 315.9/239.0 | -22.3/18.4 | 29.2/5.3 | 918.3/1006.3 | 75.48/77.91 (1.22) | 0.473 | 23 | 41.73 |
| lu_dff_tg_x1 | ff_1.32V_m40C | 163.1/169.5 | 228.9/241.9 | -4.5/25.1 | 45.4/-0.5 | 447.0/542.3 | 51.71/28.76 (0.95) | 0.449 | 19 | 34.47 |
| lu_dff_sg_x1 | tt_1.20V_m40C | 142.1/214.8 | 333.4/266.5 | 18.8/61.6 | 13.0/-14.8 | 104.2/123.8 | 45.93/56.86 (1.64) | 0.523 | 19 | 34.47 |
| sg13g2_dfrbp_1 | tt_1.20V_m40C | 246.3/232.6 | 309.1/286.3 | 159.4/150.2 | -67.8/-39.6 | 128.3/134.6 | 59.26/24.08 (1.26) | 0.577 | 29 | 52.62 |
| lu_dff_sgb_x1 | tt_1.20V_m40C | 399.8/296.7 | 464.6/353.6 | -27.6/31.8 | 48.0/6.9 | 136.2/153.3 | 60.18/62.04 (1.18) | 0.545 | 23 | 41.73 |
| lu_dff_tg_x1 | tt_1.20V_m40C | 236.5/250.0 | 330.5/358.5 | -9.5/30.8 | 67.1/-0.5 | 63.0/73.4 | 41.23/23.35 (0.93) | 0.523 | 19 | 34.47 |
| lu_dff_sg_x1 | tt_1.20V_0C | 141.5/212.8 | 338.7/265.9 | 19.5/64.5 | 12.4/-16.6 | 187.3/219.5 | 46.00/56.96 (1.61) | 0.495 | 19 | 34.47 |
| sg13g2_dfrbp_1 | tt_1.20V_0C | 244.3/230.5 | 309.5/285.1 | 159.3/150.9 | -70.8/-44.4 | 247.3/269.3 | 59.36/24.09 (1.23) | 0.552 | 29 | 52.62 |
| lu_dff_sgb_x1 | tt_1.20V_0C | 399.9/295.7 | 467.2/353.8 | -28.8/33.8 | 46.1/5.0 | 243.7/261.0 | 60.29/62.29 (1.17) | 0.516 | 23 | 41.73 |
| lu_dff_tg_x1 | tt_1.20V_0C | 235.0/248.0 | 332.0/358.2 | -9.3/30.5 | 65.2/-0.9 | 120.8/135.1 | 41.29/23.32 (0.92) | 0.495 | 19 | 34.47 |
| lu_dff_sg_x1 | tt_1.20V_85C | 139.6/210.1 | 342.9/267.0 | 19.7/65.7 | 10.1/-18.6 | 3313.7/3721.3 | 46.50/57.71 (1.55) | 0.424 | 19 | 34.47 |
| sg13g2_dfrbp_1 | tt_1.20V_85C | 240.7/230.0 | 309.3/288.7 | 164.4/149.3 | -77.0/-48.6 | 4951.6/5767.4 | 60.49/24.34 (1.19) | 0.488 | 29 | 52.62 |
| lu_dff_sgb_x1 | tt_1.20V_85C | 402.3/294.3 | 473.5/356.6 | -30.5/34.8 | 42.9/3.3 | 4215.8/4724.6 | 60.97/63.11 (1.14) | 0.449 | 23 | 41.73 |
| lu_dff_tg_x1 | tt_1.20V_85C | 234.8/244.9 | 337.6/359.6 | -10.7/29.0 | 62.5/0.4 | 2366.1/3104.8 | 41.92/23.41 (0.89) | 0.424 | 19 | 34.47 |
| lu_dff_sg_x1 | tt_1.20V_125C | 138.5/209.1 | 342.0/267.9 | 19.8/64.8 | 8.8/-17.9 | 14484.6/16022.8 | 46.98/58.43 (1.53) | 0.381 | 19 | 34.47 |
| sg13g2_dfrbp_1 | tt_1.20V_125C | 239.0/230.3 | 308.5/291.5 | 167.7/147.7 | -79.2/-49.1 | 21544.8/25057.6 | 61.60/24.65 (1.16) | 0.452 | 29 | 52.62 |
| lu_dff_sgb_x1 | tt_1.20V_125C | 403.7/293.4 | 476.0/358.0 | -30.7/34.3 | 41.1/3.4 | 18327.6/20971.0 | 61.61/63.75 (1.13) | 0.413 | 23 | 41.73 |
| lu_dff_tg_x1 | tt_1.20V_125C | 235.2/243.8 | 340.1/360.3 | -11.6/28.6 | 62.5/2.4 | 10294.7/13500.8 | 42.53/23.59 (0.87) | 0.381 | 19 | 34.47 |

lu_dff_sgb_x1 is the CS²FF with an AOI21 slave feedback and a buffered Q (safe with slow clock edges, reports/clock_slew.md); lu_dff_tg_x1 is the transmission-gate reference design. All rows are extracted.

## Latches vs sg13g2_dlhq_1

| cell | corner | D→Q (transparent) r/f ps @1 fF | D→Q (transparent) r/f ps @23.4 fF | setup r/f ps | hold r/f ps | leakage mean/max pW | E toggle/idle fJ (clock src toggle) | Vmin V | sites | µm² |
|---|---|---|---|---|---|---|---|---|---|---|
| lu_dlat_sg_x1 | tt_1.20V_27C | 136.5/189.4 | 264.4/258.5 | 161.8/129.1 | -56.2/-47.0 | 243.7/268.5 | 24.15/35.31 (1.13) | 0.459 | 11 | 19.96 |
| sg13g2_dlhq_1 | tt_1.20V_27C | 213.5/225.0 | 280.5/282.4 | 134.3/46.7 | -121.0/-33.6 | 352.0/404.9 | 40.58/19.40 (1.07) | 0.466 | 17 | 30.84 |
| lu_dlat_sg_x2 | tt_1.20V_27C | 130.1/174.1 | 258.1/219.8 | 157.5/97.7 | -51.9/-37.1 | 297.0/326.9 | 28.21/41.43 (1.39) | 0.452 | 11 | 19.96 |
| lu_dlatn_sg_x1 | tt_1.20V_27C | 206.5/257.7 | 334.4/326.8 | 86.6/66.9 | 12.2/20.7 | 284.5/304.5 | 35.49/47.44 (0.67) | 0.459 | 13 | 23.59 |
| lu_dlatr_sg_x1 | tt_1.20V_27C | 136.6/208.9 | 264.6/280.6 | 188.0/155.9 | -82.3/-88.6 | 300.9/359.1 | 24.53/37.91 (1.10) | 0.459 | 12 | 21.77 |
| lu_dlat_tg_x1 | tt_1.20V_27C | 182.7/137.5 | 259.6/200.5 | 82.1/120.9 | -60.4/-102.7 | 145.0/167.1 | 12.30/5.22 (0.46) | 0.449 | 10 | 18.14 |
| lu_dlat_sg_x1 | ss_1.08V_125C | 196.5/282.5 | 397.0/396.2 | 240.3/207.5 | -79.4/-71.7 | 1266.2/1766.4 | 19.42/28.29 (1.06) | 0.456 | 11 | 19.96 |
| sg13g2_dlhq_1 | ss_1.08V_125C | 320.7/340.9 | 425.0/434.4 | 201.3/80.1 | -178.8/-57.6 | 1680.0/2103.7 | 32.58/15.62 (0.98) | 0.459 | 17 | 30.84 |
| lu_dlat_sg_x2 | ss_1.08V_125C | 188.7/257.3 | 389.6/331.3 | 234.3/152.3 | -72.4/-56.9 | 1515.8/1875.1 | 22.66/33.08 (1.30) | 0.445 | 11 | 19.96 |
| lu_dlatn_sg_x1 | ss_1.08V_125C | 300.6/384.0 | 500.7/497.6 | 138.4/112.6 | 15.8/29.2 | 1453.4/1829.5 | 28.22/37.63 (0.61) | 0.452 | 13 | 23.59 |
| lu_dlatr_sg_x1 | ss_1.08V_125C | 196.7/312.6 | 397.5/430.3 | 284.7/248.1 | -123.1/-129.5 | 1605.9/1822.2 | 19.74/30.24 (1.03) | 0.456 | 12 | 21.77 |
| lu_dlat_tg_x1 | ss_1.08V_125C | 272.7/201.6 | 392.6/304.3 | 108.4/145.6 | -75.2/-123.1 | 725.5/881.4 | 9.89/4.27 (0.53) | 0.441 | 10 | 18.14 |
| lu_dlat_sg_x1 | ff_1.32V_m40C | 97.7/130.4 | 178.0/176.3 | 112.0/86.5 | -43.5/-30.8 | 433.2/492.5 | 30.14/44.05 (1.15) | 0.438 | 11 | 19.96 |
| sg13g2_dlhq_1 | ff_1.32V_m40C | 146.6/156.3 | 189.9/194.9 | 93.3/29.6 | -83.7/-21.6 | 638.4/743.5 | 50.83/24.43 (1.10) | 0.445 | 17 | 30.84 |
| lu_dlat_sg_x2 | ff_1.32V_m40C | 91.5/120.7 | 171.9/151.3 | 109.5/66.6 | -39.9/-23.7 | 545.4/609.4 | 35.32/52.26 (1.42) | 0.434 | 11 | 19.96 |
| lu_dlatn_sg_x1 | ff_1.32V_m40C | 144.9/177.4 | 225.6/223.2 | 53.7/41.5 | 10.8/18.6 | 507.5/550.9 | 44.21/59.08 (0.71) | 0.434 | 13 | 23.59 |
| lu_dlatr_sg_x1 | ff_1.32V_m40C | 97.8/143.4 | 178.2/190.9 | 130.3/103.4 | -60.4/-60.4 | 495.5/627.0 | 30.54/47.34 (1.11) | 0.438 | 12 | 21.77 |
| lu_dlat_tg_x1 | ff_1.32V_m40C | 127.0/96.0 | 176.5/137.9 | 66.5/101.7 | -49.1/-85.8 | 237.2/294.5 | 15.53/6.62 (0.35) | 0.427 | 10 | 18.14 |
| lu_dlat_sg_x1 | tt_1.20V_m40C | 137.7/190.6 | 259.8/257.1 | 160.7/126.0 | -56.9/-47.7 | 69.8/79.8 | 23.99/34.90 (1.17) | 0.509 | 11 | 19.96 |
| sg13g2_dlhq_1 | tt_1.20V_m40C | 214.8/226.7 | 278.0/281.9 | 136.1/46.8 | -121.0/-32.9 | 91.3/103.2 | 40.32/19.37 (1.10) | 0.513 | 17 | 30.84 |
| lu_dlat_sg_x2 | tt_1.20V_m40C | 131.5/175.8 | 253.5/219.6 | 156.0/95.5 | -51.9/-38.5 | 84.6/94.9 | 28.03/41.04 (1.44) | 0.495 | 11 | 19.96 |
| lu_dlatn_sg_x1 | tt_1.20V_m40C | 205.1/255.9 | 327.0/322.4 | 82.9/63.4 | 12.2/21.4 | 79.1/86.1 | 35.36/47.03 (0.69) | 0.505 | 13 | 23.59 |
| lu_dlatr_sg_x1 | tt_1.20V_m40C | 137.9/209.4 | 260.1/278.3 | 186.5/151.4 | -82.3/-87.9 | 76.5/99.1 | 24.39/37.44 (1.14) | 0.509 | 12 | 21.77 |
| lu_dlat_tg_x1 | tt_1.20V_m40C | 185.4/140.2 | 258.0/200.6 | 84.5/125.3 | -61.1/-106.9 | 34.0/41.5 | 12.26/5.19 (0.50) | 0.498 | 10 | 18.14 |
| lu_dlat_sg_x1 | tt_1.20V_0C | 136.8/189.7 | 262.9/257.5 | 161.0/128.0 | -56.2/-47.7 | 121.4/136.7 | 24.07/35.13 (1.15) | 0.481 | 11 | 19.96 |
| sg13g2_dlhq_1 | tt_1.20V_0C | 213.9/225.2 | 279.5/281.5 | 134.8/46.4 | -120.3/-32.9 | 167.0/179.2 | 40.41/19.37 (1.08) | 0.484 | 17 | 30.84 |
| lu_dlat_sg_x2 | tt_1.20V_0C | 130.6/174.7 | 256.6/219.4 | 157.0/96.9 | -51.2/-37.8 | 147.5/164.0 | 28.12/41.24 (1.41) | 0.473 | 11 | 19.96 |
| lu_dlatn_sg_x1 | tt_1.20V_0C | 206.1/257.1 | 332.1/324.8 | 85.5/65.5 | 12.2/20.7 | 139.8/145.8 | 35.41/47.22 (0.68) | 0.481 | 13 | 23.59 |
| lu_dlatr_sg_x1 | tt_1.20V_0C | 137.0/208.9 | 263.1/279.2 | 187.1/154.0 | -81.5/-88.6 | 140.8/175.7 | 24.46/37.70 (1.12) | 0.481 | 12 | 21.77 |
| lu_dlat_tg_x1 | tt_1.20V_0C | 183.4/138.4 | 258.9/200.1 | 82.7/123.1 | -60.4/-104.1 | 65.5/74.2 | 12.27/5.21 (0.48) | 0.470 | 10 | 18.14 |
| lu_dlat_sg_x1 | tt_1.20V_85C | 136.0/189.2 | 266.2/261.8 | 162.5/133.1 | -56.9/-46.3 | 2030.8/2328.6 | 24.44/35.85 (1.11) | 0.409 | 11 | 19.96 |
| sg13g2_dlhq_1 | tt_1.20V_85C | 213.2/225.8 | 282.2/286.3 | 133.7/47.7 | -121.0/-35.7 | 3040.2/3695.6 | 41.07/19.59 (1.04) | 0.417 | 17 | 30.84 |
| lu_dlat_sg_x2 | tt_1.20V_85C | 129.2/173.3 | 259.5/221.5 | 158.3/100.1 | -52.6/-35.7 | 2491.3/2707.9 | 28.55/42.07 (1.36) | 0.402 | 11 | 19.96 |
| lu_dlatn_sg_x1 | tt_1.20V_85C | 206.4/258.3 | 336.6/330.9 | 87.9/69.9 | 12.9/22.1 | 2388.7/2621.3 | 35.75/47.96 (0.66) | 0.409 | 13 | 23.59 |
| lu_dlatr_sg_x1 | tt_1.20V_85C | 136.1/209.1 | 266.4/284.5 | 190.6/159.0 | -83.0/-87.2 | 2656.9/2998.9 | 24.81/38.53 (1.08) | 0.409 | 12 | 21.77 |
| lu_dlat_tg_x1 | tt_1.20V_85C | 181.7/136.1 | 260.9/202.4 | 81.6/116.8 | -59.7/-98.5 | 1307.0/1545.8 | 12.45/5.31 (0.43) | 0.395 | 10 | 18.14 |
| lu_dlat_sg_x1 | tt_1.20V_125C | 135.9/189.2 | 266.3/264.6 | 163.7/136.2 | -58.3/-45.6 | 8956.4/10788.7 | 24.76/36.39 (1.09) | 0.370 | 11 | 19.96 |
| sg13g2_dlhq_1 | tt_1.20V_125C | 212.8/226.8 | 282.7/289.7 | 133.5/49.3 | -121.7/-37.1 | 13161.4/16059.4 | 41.62/19.86 (1.02) | 0.377 | 17 | 30.84 |
| lu_dlat_sg_x2 | tt_1.20V_125C | 128.6/172.9 | 259.2/222.9 | 158.8/102.2 | -54.0/-35.0 | 10948.1/11878.1 | 28.94/42.74 (1.33) | 0.363 | 11 | 19.96 |
| lu_dlatn_sg_x1 | tt_1.20V_125C | 205.5/257.8 | 336.0/333.3 | 88.4/70.7 | 13.6/24.2 | 10482.0/11504.1 | 36.07/48.48 (0.65) | 0.370 | 13 | 23.59 |
| lu_dlatr_sg_x1 | tt_1.20V_125C | 135.9/209.4 | 266.5/287.7 | 192.1/161.9 | -84.4/-85.8 | 11690.9/12896.1 | 25.14/39.13 (1.06) | 0.370 | 12 | 21.77 |
| lu_dlat_tg_x1 | tt_1.20V_125C | 181.2/135.4 | 261.3/204.2 | 81.1/114.6 | -59.0/-95.6 | 5696.9/6685.6 | 12.65/5.43 (0.42) | 0.356 | 10 | 18.14 |

For latches bench.clk_to_q opens the latch and moves D H/2 later, so its reference event is the data edge: the delay columns are D→Q through the open latch, not GATE→Q. lu_dlat_sg_x1 and lu_dlatn_sg_x1 share that path (N1 → N2), hence equal figures. Setup/hold of latches are against the closing edge.

Energy note: the NOR-style cells (lu_*_sg) draw more per cycle with D constant ('idle', D=0) than with D toggling; measured as is, not explained here.

## Targets (distance, not pass/fail)

| target | corner | ours | reference | ratio / distance |
|---|---|---|---|---|
| lu_dff_sg_x1 ≤ 20 sites | - | 19 sites | 20 (dfrbp_1: 29) | -1 sites |
| leakage ≤ 0.75× dfrbp_1 (mean over states) | tt_1.20V_27C | 388.2 pW | 548.8 pW | 0.707× (target 0.75, -0.043) |
| leakage ≤ 0.75× dfrbp_1 (mean over states) | ss_1.08V_125C | 1944.6 pW | 2779.7 pW | 0.700× (target 0.75, -0.050) |
| leakage ≤ 0.75× dfrbp_1 (mean over states) | ff_1.32V_m40C | 696.2 pW | 924.2 pW | 0.753× (target 0.75, +0.003) |
| leakage ≤ 0.75× dfrbp_1 (mean over states) | tt_1.20V_m40C | 104.2 pW | 128.3 pW | 0.812× (target 0.75, +0.062) |
| leakage ≤ 0.75× dfrbp_1 (mean over states) | tt_1.20V_0C | 187.3 pW | 247.3 pW | 0.757× (target 0.75, +0.007) |
| leakage ≤ 0.75× dfrbp_1 (mean over states) | tt_1.20V_85C | 3313.7 pW | 4951.6 pW | 0.669× (target 0.75, -0.081) |
| leakage ≤ 0.75× dfrbp_1 (mean over states) | tt_1.20V_125C | 14484.6 pW | 21544.8 pW | 0.672× (target 0.75, -0.078) |
| clk→Q (worst of r/f, 23.4 fF) ≤ dfrbp_1 | tt_1.20V_27C | 341.0 ps | 309.7 ps | 1.101× (+31.4 ps) |
| clk→Q (worst of r/f, 23.4 fF) ≤ dfrbp_1 | ss_1.08V_125C | 522.0 ps | 466.6 ps | 1.119× (+55.4 ps) |
| clk→Q (worst of r/f, 23.4 fF) ≤ dfrbp_1 | ff_1.32V_m40C | 222.0 ps | 209.9 ps | 1.057× (+12.0 ps) |
| clk→Q (worst of r/f, 23.4 fF) ≤ dfrbp_1 | tt_1.20V_m40C | 333.4 ps | 309.1 ps | 1.079× (+24.3 ps) |
| clk→Q (worst of r/f, 23.4 fF) ≤ dfrbp_1 | tt_1.20V_0C | 338.7 ps | 309.5 ps | 1.094× (+29.2 ps) |
| clk→Q (worst of r/f, 23.4 fF) ≤ dfrbp_1 | tt_1.20V_85C | 342.9 ps | 309.3 ps | 1.109× (+33.6 ps) |
| clk→Q (worst of r/f, 23.4 fF) ≤ dfrbp_1 | tt_1.20V_125C | 342.0 ps | 308.5 ps | 1.109× (+33.6 ps) |
| Vmin < dfrbp_1 | tt_1.20V_27C | 0.473 V | 0.534 V | -60.5 mV (resolution ~4 mV) |
| Vmin < dfrbp_1 | ss_1.08V_125C | 0.466 V | 0.537 V | -71.1 mV (resolution ~4 mV) |
| Vmin < dfrbp_1 | ff_1.32V_m40C | 0.452 V | 0.502 V | -49.8 mV (resolution ~4 mV) |
| Vmin < dfrbp_1 | tt_1.20V_m40C | 0.523 V | 0.577 V | -53.4 mV (resolution ~4 mV) |
| Vmin < dfrbp_1 | tt_1.20V_0C | 0.495 V | 0.552 V | -56.9 mV (resolution ~4 mV) |
| Vmin < dfrbp_1 | tt_1.20V_85C | 0.424 V | 0.488 V | -64.0 mV (resolution ~4 mV) |
| Vmin < dfrbp_1 | tt_1.20V_125C | 0.381 V | 0.452 V | -71.1 mV (resolution ~4 mV) |
| lu_dlat_sg_x1 area ≤ 0.9× dlhq_1 | - | 19.96 µm² (11 sites) | 30.84 µm² (17 sites) | 0.647× (target 0.9) |

The clk→Q target is missed at both corners at 23.4 fF (Q of the CS²FF is the unbuffered slave node); at 1 fF lu_dff_sg_x1 is faster than dfrbp_1 on both edges at both corners (table above): its drive, not its internal delay, is what loses.

## Thesis figures beside ours (reference, not a pass mark)

CS²FF, the thesis 「低電圧動作に向けた低電力デジタル集積回路設計に関する研究」 (栗 譲, 2016) (0.18 µm CMOS, post-layout SPICE, VDD 0.5 V, 1 MHz): table 4.2 tCK-Q 18.3 ns, ts 10.0 ns, tH 5.5 ns, power 9.7 nW, area 48.3 µm², 24 T; table 4.3 Vmin 339 mV (simulated, 1 MHz); table 4.7 Vmin 352 mV mean (σ 6.5 mV, measured).

| quantity | thesis CS²FF (0.18 µm, 0.5 V, 1 MHz) | lu_dff_sg_x1 tt 27 °C 1.20 V (SG13G2, 0.13 µm) |
|---|---|---|
| tCK-Q | 18.3 ns | 341.0 ps (worst r/f, 23.4 fF) |
| setup ts | 10.0 ns (at tCK-Q unchanged) | 65.5 ps (worst r/f, 10 % push-out) |
| hold tH | 5.5 ns | 11.7 ps (worst r/f) |
| power | 9.7 nW at 1 MHz (activity not stated here) | leakage 388.2 pW; 46.10 fJ/cycle toggle at 1.2 V |
| area | 48.3 µm² | 34.47 µm² |
| Vmin | 339 mV simulated / 352 mV measured (1 MHz) | 0.473 V (50 MHz pattern, 27 °C) |

The processes, supplies and frequencies differ, so only the orders of magnitude and the ranking against the library flip-flop carry over.

