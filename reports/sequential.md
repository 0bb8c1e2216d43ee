# Sequential cells against the kit (extracted against extracted)

Made by: `python -m lugate.char.seq_report --corners default --report reports/sequential.md --resume` (813 s on 2 cores; `make char-seq`).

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

For latches bench.clk_to_q opens the latch and moves D H/2 later, so its reference event is the data edge: the delay columns are D→Q through the open latch, not GATE→Q. lu_dlat_sg_x1 and lu_dlatn_sg_x1 share that path (N1 → N2), hence equal figures. Setup/hold of latches are against the closing edge.

Energy note: the NOR-style cells (lu_*_sg) draw more per cycle with D constant ('idle', D=0) than with D toggling; measured as is, not explained here.

## Targets (distance, not pass/fail)

| target | corner | ours | reference | ratio / distance |
|---|---|---|---|---|
| lu_dff_sg_x1 ≤ 20 sites | - | 19 sites | 20 (dfrbp_1: 29) | -1 sites |
| leakage ≤ 0.75× dfrbp_1 (mean over states) | tt_1.20V_27C | 388.2 pW | 548.8 pW | 0.707× (target 0.75, -0.043) |
| leakage ≤ 0.75× dfrbp_1 (mean over states) | ss_1.08V_125C | 1944.6 pW | 2779.7 pW | 0.700× (target 0.75, -0.050) |
| clk→Q (worst of r/f, 23.4 fF) ≤ dfrbp_1 | tt_1.20V_27C | 341.0 ps | 309.7 ps | 1.101× (+31.4 ps) |
| clk→Q (worst of r/f, 23.4 fF) ≤ dfrbp_1 | ss_1.08V_125C | 522.0 ps | 466.6 ps | 1.119× (+55.4 ps) |
| Vmin < dfrbp_1 | tt_1.20V_27C | 0.473 V | 0.534 V | -60.5 mV (resolution ~4 mV) |
| Vmin < dfrbp_1 | ss_1.08V_125C | 0.466 V | 0.537 V | -71.1 mV (resolution ~4 mV) |
| lu_dlat_sg_x1 area ≤ 0.9× dlhq_1 | - | 19.96 µm² (11 sites) | 30.84 µm² (17 sites) | 0.647× (target 0.9) |

The clk→Q target is missed at both corners at 23.4 fF (Q of the CS²FF is the unbuffered slave node); at 1 fF lu_dff_sg_x1 is faster than dfrbp_1 on both edges at both corners (table above): its drive, not its internal delay, is what loses.

## Thesis figures beside ours (reference, not a pass mark)

CS²FF, thesis 000_6f62fb4249cc8058 (0.18 µm CMOS, post-layout SPICE, VDD 0.5 V, 1 MHz): table 4.2 tCK-Q 18.3 ns, ts 10.0 ns, tH 5.5 ns, power 9.7 nW, area 48.3 µm², 24 T; table 4.3 Vmin 339 mV (simulated, 1 MHz); table 4.7 Vmin 352 mV mean (σ 6.5 mV, measured).

| quantity | thesis CS²FF (0.18 µm, 0.5 V, 1 MHz) | lu_dff_sg_x1 tt 27 °C 1.20 V (SG13G2, 0.13 µm) |
|---|---|---|
| tCK-Q | 18.3 ns | 341.0 ps (worst r/f, 23.4 fF) |
| setup ts | 10.0 ns (at tCK-Q unchanged) | 65.5 ps (worst r/f, 10 % push-out) |
| hold tH | 5.5 ns | 11.7 ps (worst r/f) |
| power | 9.7 nW at 1 MHz (activity not stated here) | leakage 388.2 pW; 46.10 fJ/cycle toggle at 1.2 V |
| area | 48.3 µm² | 34.47 µm² |
| Vmin | 339 mV simulated / 352 mV measured (1 MHz) | 0.473 V (50 MHz pattern, 27 °C) |

The processes, supplies and frequencies differ, so only the orders of magnitude and the ranking against the library flip-flop carry over.

