# Sequential cells against the kit (extracted against extracted)

Made by: `python -m lugate.char.seq_report --corners default --report reports/sequential.md` (1577 s on 8 cores; `make char-seq`).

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

## Flip-flop: lu_dff_sg_x1 vs sg13g2_dfrbp_1

| cell | corner | clk→Q r/f ps @1 fF | clk→Q r/f ps @23.4 fF | setup r/f ps | hold r/f ps | leakage mean/max pW | E toggle/idle fJ (clock src toggle) | Vmin V | sites | µm² |
|---|---|---|---|---|---|---|---|---|---|---|
| lu_dff_sg_x1 | tt_1.20V_27C | 139.1/206.2 | 339.3/261.0 | 16.1/70.3 | 14.5/-21.5 | 388.2/447.0 | 46.36/57.38 (1.92) | 0.477 | 20 | 36.29 |
| sg13g2_dfrbp_1 | tt_1.20V_27C | 234.7/221.6 | 301.1/277.4 | 151.4/146.7 | -64.4/-41.2 | 548.8/619.3 | 59.66/24.18 (1.35) | 0.534 | 29 | 52.62 |
| lu_dff_tg_x1 (PRE-LAYOUT) | tt_1.20V_27C | 165.6/183.1 | 256.1/277.2 | 8.0/28.5 | 38.7/7.5 | 265.4/316.8 | 26.27/12.94 (0.74) | 0.456 | n/a | n/a |
| lu_dff_sg_x1 | ss_1.08V_125C | 203.4/306.7 | 517.4/394.6 | 27.7/120.1 | 27.1/-37.6 | 1944.6/2126.2 | 37.21/45.67 (1.78) | 0.470 | 20 | 36.29 |
| sg13g2_dfrbp_1 | ss_1.08V_125C | 349.1/333.6 | 452.6/424.9 | 254.9/241.1 | -83.8/-53.8 | 2779.7/3137.5 | 47.74/19.40 (1.23) | 0.537 | 29 | 52.62 |
| lu_dff_tg_x1 (PRE-LAYOUT) | ss_1.08V_125C | 245.3/270.7 | 387.2/420.4 | 9.7/34.1 | 57.2/14.3 | 1326.2/1687.0 | 20.90/10.30 (0.68) | 0.449 | n/a | n/a |

lu_dff_tg_x1 has no layout yet (the router fails on it): its row is its schematic netlist WITHOUT parasitics and is not comparable with the extracted rows.

## Latches vs sg13g2_dlhq_1

| cell | corner | D→Q (transparent) r/f ps @1 fF | D→Q (transparent) r/f ps @23.4 fF | setup r/f ps | hold r/f ps | leakage mean/max pW | E toggle/idle fJ (clock src toggle) | Vmin V | sites | µm² |
|---|---|---|---|---|---|---|---|---|---|---|
| lu_dlat_sg_x1 | tt_1.20V_27C | 135.0/143.4 | 255.8/212.1 | 190.6/139.4 | -83.0/-67.4 | 242.7/296.6 | 21.00/30.10 (1.64) | 0.459 | 12 | 21.77 |
| sg13g2_dlhq_1 | tt_1.20V_27C | 229.7/205.1 | 296.5/262.4 | 131.1/48.5 | -117.5/-35.7 | 352.0/404.9 | 40.61/19.46 (1.17) | 0.466 | 17 | 30.84 |
| lu_dlat_sg_x2 | tt_1.20V_27C | 141.8/131.7 | 262.8/177.3 | 188.6/111.2 | -77.3/-62.5 | 297.3/361.2 | 24.98/35.77 (1.85) | 0.438 | 12 | 21.77 |
| lu_dlatn_sg_x1 | tt_1.20V_27C | 135.1/143.3 | 255.8/212.1 | 116.0/88.6 | -14.6/-1.9 | 283.8/332.6 | 32.41/42.54 (0.75) | 0.456 | 14 | 25.40 |
| lu_dlatr_sg_x1 | tt_1.20V_27C | 141.6/154.8 | 262.6/225.0 | 197.7/138.7 | -90.0/-56.9 | 289.8/331.0 | 23.37/37.47 (1.66) | 0.456 | 13 | 23.59 |
| lu_dlat_tg_x1 | tt_1.20V_27C | 138.3/126.5 | 215.1/189.2 | 70.0/119.9 | -49.1/-99.9 | 145.0/167.1 | 12.04/5.19 (0.88) | 0.449 | 12 | 21.77 |
| lu_dlat_sg_x1 | ss_1.08V_125C | 191.3/211.4 | 380.9/324.6 | 276.0/231.0 | -114.7/-98.5 | 1271.2/1607.7 | 16.96/24.12 (1.52) | 0.452 | 12 | 21.77 |
| sg13g2_dlhq_1 | ss_1.08V_125C | 343.0/306.4 | 447.3/399.9 | 193.8/82.4 | -171.1/-59.0 | 1680.0/2103.7 | 32.62/15.66 (1.06) | 0.459 | 17 | 30.84 |
| lu_dlat_sg_x2 | ss_1.08V_125C | 201.2/192.2 | 391.4/266.1 | 274.6/176.0 | -108.3/-90.0 | 1515.9/1716.4 | 20.13/28.51 (1.73) | 0.431 | 12 | 21.77 |
| lu_dlatn_sg_x1 | ss_1.08V_125C | 191.3/211.3 | 381.0/324.6 | 177.4/153.5 | -22.3/-7.5 | 1458.5/1671.0 | 25.92/33.80 (0.65) | 0.452 | 14 | 25.40 |
| lu_dlatr_sg_x1 | ss_1.08V_125C | 206.8/224.7 | 397.2/340.3 | 292.0/227.5 | -131.6/-85.8 | 1653.5/1922.9 | 18.76/29.79 (1.51) | 0.456 | 13 | 23.59 |
| lu_dlat_tg_x1 | ss_1.08V_125C | 200.7/178.9 | 320.7/281.3 | 91.0/141.5 | -60.4/-119.6 | 725.5/881.4 | 9.71/4.25 (0.96) | 0.441 | 12 | 21.77 |

For latches bench.clk_to_q opens the latch and moves D H/2 later, so its reference event is the data edge: the delay columns are D→Q through the open latch, not GATE→Q. lu_dlat_sg_x1 and lu_dlatn_sg_x1 share that path (N1 → N2), hence equal figures. Setup/hold of latches are against the closing edge.

Energy note: the NOR-style cells (lu_*_sg) draw more per cycle with D constant ('idle', D=0) than with D toggling; measured as is, not explained here.

## Targets (distance, not pass/fail)

| target | corner | ours | reference | ratio / distance |
|---|---|---|---|---|
| lu_dff_sg_x1 ≤ 20 sites | - | 20 sites | 20 (dfrbp_1: 29) | +0 sites |
| leakage ≤ 0.75× dfrbp_1 (mean over states) | tt_1.20V_27C | 388.2 pW | 548.8 pW | 0.707× (target 0.75, -0.043) |
| leakage ≤ 0.75× dfrbp_1 (mean over states) | ss_1.08V_125C | 1944.6 pW | 2779.7 pW | 0.700× (target 0.75, -0.050) |
| clk→Q (worst of r/f, 23.4 fF) ≤ dfrbp_1 | tt_1.20V_27C | 339.3 ps | 301.1 ps | 1.127× (+38.2 ps) |
| clk→Q (worst of r/f, 23.4 fF) ≤ dfrbp_1 | ss_1.08V_125C | 517.4 ps | 452.6 ps | 1.143× (+64.8 ps) |
| Vmin < dfrbp_1 | tt_1.20V_27C | 0.477 V | 0.534 V | -56.9 mV (resolution ~4 mV) |
| Vmin < dfrbp_1 | ss_1.08V_125C | 0.470 V | 0.537 V | -67.6 mV (resolution ~4 mV) |
| lu_dlat_sg_x1 area ≤ 0.9× dlhq_1 | - | 21.77 µm² (12 sites) | 30.84 µm² (17 sites) | 0.706× (target 0.9) |

The clk→Q target is missed at both corners at 23.4 fF (Q of the CS²FF is the unbuffered slave node); at 1 fF lu_dff_sg_x1 is faster than dfrbp_1 on both edges at both corners (table above): its drive, not its internal delay, is what loses.

## Thesis figures beside ours (reference, not a pass mark)

CS²FF, thesis 000_6f62fb4249cc8058 (0.18 µm CMOS, post-layout SPICE, VDD 0.5 V, 1 MHz): table 4.2 tCK-Q 18.3 ns, ts 10.0 ns, tH 5.5 ns, power 9.7 nW, area 48.3 µm², 24 T; table 4.3 Vmin 339 mV (simulated, 1 MHz); table 4.7 Vmin 352 mV mean (σ 6.5 mV, measured).

| quantity | thesis CS²FF (0.18 µm, 0.5 V, 1 MHz) | lu_dff_sg_x1 tt 27 °C 1.20 V (SG13G2, 0.13 µm) |
|---|---|---|
| tCK-Q | 18.3 ns | 339.3 ps (worst r/f, 23.4 fF) |
| setup ts | 10.0 ns (at tCK-Q unchanged) | 70.3 ps (worst r/f, 10 % push-out) |
| hold tH | 5.5 ns | 14.5 ps (worst r/f) |
| power | 9.7 nW at 1 MHz (activity not stated here) | leakage 388.2 pW; 46.36 fJ/cycle toggle at 1.2 V |
| area | 48.3 µm² | 36.29 µm² |
| Vmin | 339 mV simulated / 352 mV measured (1 MHz) | 0.477 V (50 MHz pattern, 27 °C) |

The processes, supplies and frequencies differ, so only the orders of magnitude and the ranking against the library flip-flop carry over.

