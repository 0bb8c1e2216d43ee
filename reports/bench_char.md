# Characterisation speed benchmark

Made by: `python -m lugate.char.run --bench --report reports/bench_char.md` (`make bench-char`) on 8 cores (`nproc`).

One sequential cell (kit sg13g2_dfrbp_1, extracted 2.5D CC; extraction cached and not timed) at one corner (tt 1.2 V 27 C): clock->Q 4x4 slew x load, setup and hold rise/fall at 2 slew points (search to 1 ps), min pulse width high/low, leakage (8 states), energy, pin capacitance, lowest VDD.

| figure | value |
|---|---|
| wall time for the cell at one corner | 107.4 s |
| ngspice decks run | 272 |
| simulations per second | 2.53 |
| ngspice CPU time (user+sys, all decks) | 747.7 s |
| CPU time / cores (wall time on an idle machine, lower bound) | 93.5 s |
| load average (1 min) at start / end | 14.0 / 15.5 |
| goal | <= 60 s on 8 cores |

## Where the time goes (per measurement kind)

| kind | decks | CPU s | sum of deck wall s | longest deck wall s |
|---|---|---|---|---|
| hold | 67 | 150.3 | 170.9 | 9.8 |
| vmin | 24 | 131.2 | 149.0 | 11.7 |
| setup | 57 | 117.4 | 133.1 | 8.5 |
| energy | 4 | 110.3 | 120.8 | 40.1 |
| ckq | 32 | 79.5 | 92.2 | 7.9 |
| mpw_hi | 42 | 55.5 | 60.5 | 8.8 |
| mpw_lo | 38 | 49.4 | 54.6 | 7.4 |
| state_writer | 8 | 34.0 | 38.6 | 7.4 |
| pincap | 1 | 19.3 | 21.5 | 21.5 |
| leak_op | 1 | 0.7 | 1.1 | 1.1 |

## Searches (rounds are serial; decks of one round run in parallel)

| search | rounds | decks |
|---|---|---|
| hold_r | 9 | 14 |
| setup_r | 9 | 15 |
| setup_f | 9 | 15 |
| hold_r | 11 | 17 |
| setup_f | 6 | 12 |
| hold_f | 10 | 18 |
| mpw_hi_f | 8 | 17 |
| mpw_lo_f | 9 | 19 |
| hold_f | 12 | 18 |
| setup_r | 10 | 15 |
| mpw_lo_r | 8 | 19 |
| mpw_hi_r | 8 | 25 |

## Figures of this run (dfrbp_1, tt 27 C)

| quantity | value |
|---|---|
| clock->Q cell_rise @ slew 0.0966 ns / 0.0234 pF | 301.1 ps |
| clock->Q cell_fall @ slew 0.0966 ns / 0.0234 pF | 277.4 ps |
| clock->Q rise_transition @ slew 0.0966 ns / 0.0234 pF | 104.7 ps |
| clock->Q fall_transition @ slew 0.0966 ns / 0.0234 pF | 80.2 ps |
| setup_rise@0.0186/0.0186 | 153.7 ps |
| setup_fall@0.0186/0.0186 | 149.1 ps |
| hold_rise@0.0186/0.0186 | -52.2 ps |
| hold_fall@0.0186/0.0186 | -35.3 ps |
| setup_rise@0.51636/0.51636 | 227.3 ps |
| setup_fall@0.51636/0.51636 | 203.3 ps |
| hold_rise@0.51636/0.51636 | -143.3 ps |
| hold_fall@0.51636/0.51636 | -101.4 ps |
| mpw_hi | 0.2 ps |
| mpw_lo | 177.3 ps |
| leakage {'CLK': 0, 'D': 0, 'Q': 0} | 477.7 pW |
| leakage {'CLK': 0, 'D': 0, 'Q': 1} | 619.3 pW |
| leakage {'CLK': 0, 'D': 1, 'Q': 0} | 586.9 pW |
| leakage {'CLK': 0, 'D': 1, 'Q': 1} | 578.8 pW |
| leakage {'CLK': 1, 'D': 0, 'Q': 0} | 455.7 pW |
| leakage {'CLK': 1, 'D': 0, 'Q': 1} | 573.5 pW |
| leakage {'CLK': 1, 'D': 1, 'Q': 0} | 526.1 pW |
| leakage {'CLK': 1, 'D': 1, 'Q': 1} | 572.5 pW |
| energy idle (VDD) | 24.18 fJ |
| energy toggle (VDD) | 59.66 fJ |
| pin cap CLK rise/fall | 4.22 / 4.22 fF |
| pin cap D rise/fall | 2.28 / 2.28 fF |
| Vmin | 0.534 V (resolution 3.6 mV) |

