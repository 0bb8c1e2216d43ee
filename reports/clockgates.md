# Clock gates and clock muxes (issue 5)

Made by `make char-clockgates` in 19.2 min on this machine.  Every cell extracted with kpex 2.5D CC (kpex's LVS verdict checked), kit cells cut from the kit GDS the same way; benches and criteria in `src/lugate/char/cg_bench.py`.  Ideal 60 ps (0–100 %) ramps, 10 fF on GCLK / CLK_OUT.

## Glitch bench (clock gates)

EN (or SE) set in the inactive phase and toggled once per test cycle at 10/30/50/70/90 % of the active phase and at ±0/10/30/60 ps around both clock edges, with v0 = 0 and 1 (34 test cycles, 2 ns period).  Pass = every cycle has no GCLK 50 % crossing or exactly one full pulse (≥ 0.5× the steady width), as expected where EN is clear of the edge.

| cell | corner | pin | verdict | steady pulse ps | narrowest pulse ps (at δ, v0) | highest closed-cycle peak V (at δ, v0) |
|---|---|---|---|---|---|---|
| lu_icg_x1 | tt27 | EN | pass | 986 | 868 (+10 ps, 1) | 0.113 (+0 ps, 1) |
| lu_icg_x1 | ss125 | EN | pass | 972 | 855 (+30 ps, 0) | 0.220 (+60 ps, 0) |
| lu_icg_x2 | tt27 | EN | pass | 1003 | 926 (+30 ps, 0) | 0.294 (+0 ps, 1) |
| lu_icg_x2 | ss125 | EN | pass | 997 | 881 (+30 ps, 0) | 0.349 (+60 ps, 0) |
| lu_icg_x4 | tt27 | EN | pass | 988 | 812 (+60 ps, 1) | 0.001 (+60 ps, 0) |
| lu_icg_x4 | ss125 | EN | FAIL: [(4, (1.0000000000000002e-10, 1), 'crossings [(1.0598762340915475e-08, 1), (1.1428539466763803e-08, -1)]'), (25, (6e-11, 0), 'crossings [(5.259926294466737e-08, 1), (5.3419529931782084e-08, -1)]')] | 970 | 910 (+30 ps, 0) | 0.005 (+1030 ps, 0) |
| lu_icgs_x1 | tt27 | EN | pass | 983 | 982 (+1060 ps, 1) | 0.004 (-60 ps, 0) |
| lu_icgs_x1 | tt27 | SE | pass | 983 | 982 (+1060 ps, 1) | 0.004 (-60 ps, 0) |
| lu_icgs_x1 | ss125 | EN | pass | 967 | 966 (+1060 ps, 1) | 0.003 (-60 ps, 0) |
| lu_icgs_x1 | ss125 | SE | pass | 967 | 967 (+1060 ps, 1) | 0.003 (-60 ps, 0) |
| lu_icgs_x2 | tt27 | EN | pass | 975 | 974 (+1010 ps, 1) | 0.002 (+1060 ps, 0) |
| lu_icgs_x2 | tt27 | SE | pass | 975 | 974 (+1010 ps, 1) | 0.002 (+970 ps, 0) |
| lu_icgs_x2 | ss125 | EN | pass | 954 | 953 (+1010 ps, 1) | 0.003 (+1060 ps, 0) |
| lu_icgs_x2 | ss125 | SE | pass | 954 | 952 (+1030 ps, 1) | 0.003 (+940 ps, 0) |
| lu_icgn_x1 | tt27 | EN | pass | 940 | 862 (-30 ps, 0) | 0.025 (+0 ps, 1) |
| lu_icgn_x1 | ss125 | EN | pass | 904 | 769 (+10 ps, 1) | 0.020 (+0 ps, 1) |
| sg13g2_lgcp_1 | tt27 | EN | pass | 983 | 891 (-60 ps, 0) | 0.065 (-60 ps, 1) |
| sg13g2_lgcp_1 | ss125 | EN | FAIL: [(14, (-6e-11, 1), 'runt pulse 81 ps (steady 970)')] | 970 | 81 (-60 ps, 1) | 0.001 (+990 ps, 0) |

## Clock gates against sg13g2_lgcp_1

Delay = active CLK edge (50 %) to GCLK's opening edge (50 %), EN = 1.  EN setup/hold: bisection (3 rounds of 6 points) for the smallest margin at which the cycle still behaves: gate opening = a full pulse with delay within +10 % (the harness's push-out criterion) and width within −10 %; gate closing = GCLK below 10 % VDD.  Energy per cycle from VDD at 500 MHz, EN = 1 (open) and EN = 0 (closed, idle clock).  Leakage = mean of EN = 0 and 1 with CLK in the latch's transparent phase (.op, state forced and GCLK checked: `cg_bench.leakage`, as the Liberty view).

| cell | sites | µm² | corner | CLK→GCLK ps | setup EN↑ ps | setup EN↓ ps | hold EN↓ ps | hold EN↑ ps | energy open fJ | energy closed fJ | leakage pW |
|---|---|---|---|---|---|---|---|---|---|---|---|
| lu_icg_x1 | 16 | 29.03 | tt27 | 161 | 20 | 2 | 29 | 43 | 46.1 | 25.6 | 322 |
| lu_icg_x1 | 16 | 29.03 | ss125 | 251 | 31 | -1 | 55 | 69 | 36.5 | 20.4 | 1589 |
| lu_icg_x2 | 19 | 34.47 | tt27 | 142 | 23 | 20 | 26 | 52 | 57.7 | 31.8 | 445 |
| lu_icg_x2 | 19 | 34.47 | ss125 | 220 | 37 | 23 | 49 | 81 | 45.6 | 25.2 | 2096 |
| lu_icg_x4 | 20 | 36.29 | tt27 | 266 | -6 | -59 | 78 | 46 | 82.6 | 23.4 | 633 |
| lu_icg_x4 | 20 | 36.29 | ss125 | 420 | -12 | -97 | 122 | 72 | 64.5 | 18.5 | 3396 |
| lu_icgs_x1 | 15 | 27.22 | tt27 | 129 | 157 | 99 | -79 | -91 | 34.3 | 12.5 | 351 |
| lu_icgs_x1 | 15 | 27.22 | ss125 | 200 | 241 | 148 | -123 | -146 | 27.5 | 10.1 | 1738 |
| lu_icgs_x2 | 16 | 29.03 | tt27 | 125 | 166 | 96 | -79 | -94 | 42.8 | 13.2 | 463 |
| lu_icgs_x2 | 16 | 29.03 | ss125 | 194 | 259 | 151 | -126 | -149 | 34.0 | 10.6 | 2166 |
| lu_icgn_x1 | 13 | 23.59 | tt27 | 159 | 75 | -1 | 29 | -24 | 37.3 | 12.9 | 235 |
| lu_icgn_x1 | 13 | 23.59 | ss125 | 246 | 119 | -1 | 40 | -41 | 29.7 | 10.4 | 1394 |
| sg13g2_lgcp_1 | 15 | 27.22 | tt27 | 113 | 104 | 58 | -36 | -56 | 32.9 | 18.9 | 367 |
| sg13g2_lgcp_1 | 15 | 27.22 | ss125 | 173 | 171 | 87 | -53 | -88 | 26.5 | 15.3 | 1721 |

Targets (issue 5): lu_icg_x1 ≤ 15 sites (lgcp_1's size) and CLK→GCLK no slower than lgcp_1 at every corner:

- tt27: lu_icg_x1 161 ps vs lgcp_1 113 ps (+43.3 %) — MISSED
- ss125: lu_icg_x1 251 ps vs lgcp_1 173 ps (+44.8 %) — MISSED
- area: lu_icg_x1 16 sites vs lgcp_1 15 — MISSED

## Clock mux bench

S switches at mid-cycle points (4 switches per case), both clocks running.  Pass = no CLK_OUT pulse (high or low) narrower than the narrower input half-period less the duty-cycle distortion measured on the settled stretch and 20 ps, and CLK_OUT following the selected clock (every rising edge within 0.5 ns of one of its rising edges, none missing) from 2 old + 3 new periods after each switch.  The kit's sg13g2_mux2_1 (A0 = CLK0, A1 = CLK1, S) on the same bench, for contrast.

| cell | sites | corner | case | verdict | narrowest pulse ps | limit ps | pulses below limit | settling errors |
|---|---|---|---|---|---|---|---|---|
| lu_gfmux2_x1 | 74 | tt27 | 1:1 anti-phase | pass | 976 | 961 | 0 | 0 |
| lu_gfmux2_x1 | 74 | tt27 | 1:3 | pass | 977 | 961 | 0 | 0 |
| lu_gfmux2_x1 | 74 | tt27 | 3:7 | pass | 1477 | 1461 | 0 | 0 |
| lu_gfmux2_x1 | 74 | ss125 | 1:1 anti-phase | pass | 967 | 954 | 0 | 0 |
| lu_gfmux2_x1 | 74 | ss125 | 1:3 | pass | 968 | 955 | 0 | 0 |
| lu_gfmux2_x1 | 74 | ss125 | 3:7 | pass | 1468 | 1454 | 0 | 0 |
| lu_gfmux2_x2 | 73 | tt27 | 1:1 anti-phase | pass | 964 | 948 | 0 | 0 |
| lu_gfmux2_x2 | 73 | tt27 | 1:3 | pass | 964 | 948 | 0 | 0 |
| lu_gfmux2_x2 | 73 | tt27 | 3:7 | pass | 1464 | 1448 | 0 | 0 |
| lu_gfmux2_x2 | 73 | ss125 | 1:1 anti-phase | pass | 951 | 938 | 0 | 0 |
| lu_gfmux2_x2 | 73 | ss125 | 1:3 | pass | 951 | 938 | 0 | 0 |
| lu_gfmux2_x2 | 73 | ss125 | 3:7 | pass | 1451 | 1436 | 0 | 0 |
| sg13g2_mux2_1 | 10 | tt27 | 1:1 anti-phase | FAIL | 202 | 957 | 8 | 0 |
| sg13g2_mux2_1 | 10 | tt27 | 1:3 | FAIL | 347 | 948 | 6 | 0 |
| sg13g2_mux2_1 | 10 | tt27 | 3:7 | FAIL | 195 | 1448 | 4 | 0 |
| sg13g2_mux2_1 | 10 | ss125 | 1:1 anti-phase | FAIL | 196 | 945 | 8 | 0 |
| sg13g2_mux2_1 | 10 | ss125 | 1:3 | FAIL | 306 | 931 | 6 | 0 |
| sg13g2_mux2_1 | 10 | ss125 | 3:7 | FAIL | 141 | 1432 | 4 | 0 |
