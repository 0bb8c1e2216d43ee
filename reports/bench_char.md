# Characterisation speed benchmark

Made by: `python -m lugate.char.run --bench --report reports/bench_char.md` (`make bench-char`) on 4 cores (`nproc`).

One sequential cell (kit sg13g2_dfrbp_1, extracted 2.5D CC; extraction cached and not timed) at one corner (tt 1.2 V 27 C): clock->Q 4x4 slew x load, setup and hold rise/fall at 2 slew points (search to 1 ps), min pulse width high/low, leakage (8 states), energy, pin capacitance, lowest VDD.

| figure | value |
|---|---|
| wall time for the cell at one corner | 1749.3 s |
| ngspice decks run | 269 |
| simulations per second | 0.15 |
| ngspice CPU time (user+sys, all decks) | 2919.3 s |
| CPU time / cores (wall time on an idle machine, lower bound) | 729.8 s |
| load average (1 min) at start / end | 24.9 / 40.9 |
| goal | <= 60 s on 8 cores |

## Where the time goes (per measurement kind)

| kind | decks | CPU s | sum of deck wall s | longest deck wall s |
|---|---|---|---|---|
| hold | 74 | 838.7 | 1896.2 | 97.0 |
| setup | 74 | 643.7 | 1380.3 | 60.2 |
| vmin | 24 | 634.3 | 1406.2 | 190.9 |
| ckq | 32 | 329.0 | 782.1 | 76.3 |
| mpw_lo | 46 | 247.9 | 781.6 | 53.2 |
| state_writer | 8 | 113.0 | 262.1 | 84.3 |
| mpw_hi | 6 | 43.0 | 99.1 | 29.4 |
| energy | 2 | 38.8 | 91.2 | 53.1 |
| pincap | 1 | 29.2 | 65.4 | 65.4 |
| driver_shape | 1 | 0.9 | 0.8 | 0.8 |
| leak_op | 1 | 0.8 | 2.5 | 2.5 |

## Searches (rounds are serial; decks of one round run in parallel)

| search | rounds | decks |
|---|---|---|
| mpw_hi_f | 1 | 3 |
| mpw_hi_r | 1 | 3 |
| hold_r | 9 | 15 |
| hold_f | 10 | 17 |
| setup_r | 9 | 16 |
| hold_f | 11 | 17 |
| mpw_lo_f | 11 | 19 |
| setup_f | 9 | 18 |
| setup_r | 13 | 20 |
| setup_f | 11 | 20 |
| hold_r | 15 | 25 |
| mpw_lo_r | 11 | 27 |

## Figures of this run (dfrbp_1, tt 27 C)

| quantity | value |
|---|---|
| clock->Q cell_rise @ slew 0.0966 ns / 0.0234 pF | 309.7 ps |
| clock->Q cell_fall @ slew 0.0966 ns / 0.0234 pF | 285.7 ps |
| clock->Q rise_transition @ slew 0.0966 ns / 0.0234 pF | 104.7 ps |
| clock->Q fall_transition @ slew 0.0966 ns / 0.0234 pF | 80.1 ps |
| setup_rise@0.0186/0.0186 | 152.9 ps |
| setup_fall@0.0186/0.0186 | 147.7 ps |
| hold_rise@0.0186/0.0186 | -53.3 ps |
| hold_fall@0.0186/0.0186 | -34.8 ps |
| setup_rise@0.51636/0.51636 | 235.6 ps |
| setup_fall@0.51636/0.51636 | 213.1 ps |
| hold_rise@0.51636/0.51636 | -150.8 ps |
| hold_fall@0.51636/0.51636 | -107.5 ps |
| mpw_hi | 0.0 ps |
| mpw_lo | 179.2 ps |
| leakage {'CLK': 0, 'D': 0, 'Q': 0} | 477.7 pW |
| leakage {'CLK': 0, 'D': 0, 'Q': 1} | 619.3 pW |
| leakage {'CLK': 0, 'D': 1, 'Q': 0} | 586.9 pW |
| leakage {'CLK': 0, 'D': 1, 'Q': 1} | 578.8 pW |
| leakage {'CLK': 1, 'D': 0, 'Q': 0} | 455.7 pW |
| leakage {'CLK': 1, 'D': 0, 'Q': 1} | 573.5 pW |
| leakage {'CLK': 1, 'D': 1, 'Q': 0} | 526.1 pW |
| leakage {'CLK': 1, 'D': 1, 'Q': 1} | 572.5 pW |
| energy idle (VDD) | 24.12 fJ |
| energy toggle (VDD) | 59.58 fJ |
| pin cap CLK rise/fall | 3.78 / 3.59 fF |
| pin cap D rise/fall | 1.77 / 1.79 fF |
| Vmin | 0.534 V (resolution 3.6 mV) |

## Before / after (hand-written after the run above; every figure names its command)

Before = reports/bench_char.md of commit c839981 (same command, 8 cores, load 14-16);
after = the table above (same command under `taskset -c 0-3`, i.e. 4 cores, because the
machine was shared: load average 25-41 on 8 cores, with a second 4-core job of ours,
`make char-calibration`, on the same 4 cores for the last ~5 min).  Wall time and CPU time
of this run are both inflated by the load: the vmin decks, whose code did not change (same
24 decks, same Vmin), took 634 CPU s now against 131 s before, a factor 4.8.  The column
"after / 4.8" rescales by that factor; it is an estimate, not a measurement.

| kind | decks before | CPU s before | decks after | CPU s after | after / 4.8 | change made |
|---|---|---|---|---|---|---|
| energy | 4 | 110.3 | 2 | 38.8 | 8.0 | max step 2 ps -> 10 ps (ENERGY_STEP) |
| pincap | 1 | 19.3 | 1 | 29.2 | 6.0 | deck 4 ns -> ~2.9 ns (window now the edge itself) |
| state_writer | 8 | 34.0 | 8 | 113.0 | 23.3 | edge spacing 1 ns -> 0.6 ns (STATE_T) |
| vmin | 24 | 131.2 | 24 | 634.3 | (131) | none (reference for the load factor) |
| setup | 57 | 117.4 | 74 | 643.7 | 133 | search: secant from the passing side; inputs now driver-shaped |
| hold | 67 | 150.3 | 74 | 838.7 | 173 | same |
| mpw_hi + mpw_lo | 80 | 104.9 | 52 | 290.9 | 60 | same |
| ckq | 32 | 79.5 | 32 | 329.0 | 68 | none |
| total | 272 | 747.7 | 269 | 2919.3 | ~603 | |

Results that must not move with the speed changes (before -> after, same table above):
leakage of the 8 states identical to 0.1 pW (state writer change); energy idle / toggle
24.18 / 59.66 fJ -> 24.12 / 59.58 fJ (-0.25 % / -0.13 %, the energy step change); Vmin 0.534 V
both.  Delays and constraints moved on purpose, by the driver-shaped input edges of this
commit (reports/calibration.md): clk->Q rise/fall 301.1/277.4 -> 309.7/285.7 ps, setup at
0.516 ns 227.3/203.3 -> 235.6/213.1 ps, hold at 0.516 ns -143.3/-101.4 -> -150.8/-107.5 ps,
mpw_hi 0.2 -> 0.0 ps, mpw_lo 177.3 -> 179.2 ps; the searches stop at 1 ps resolution, so their
values cannot separate the search change from the edge change in this run.

Not reached: the 60 s goal, and this run could not measure wall time on an idle 8-core
machine at all.  Estimated CPU ~603 s (rescaled), i.e. >= 75 s on 8 idle cores.  The
secant-from-the-passing-side step did not cut the search decks (74 + 74 against 57 + 67; rounds
9-15, same as before): the failing side of most searches is "Q never switched" (no finite
delay), and the passing side's delay curve is too convex for a secant.  Probed and not
adopted: letting ngspice take steps up to 20-50 ps in the sequential decks (`tran 10p END 0
20p`) halved CPU on hold/ckq decks but moved the hold delay by up to 1 ps
(build/prof/step.py, not in the repo), more than the noise the brief allows.  Next steps: a
pass/fail that uses the Q voltage at a fixed time (finite on both sides, so regula falsi
works), and fewer vmin rounds (24 decks = 22 % of the CPU).
