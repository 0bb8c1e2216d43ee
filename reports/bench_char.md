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

## Before / after (hand-written after the run above; every figure names its command)

Before = commit 928dd76 benches; after = this commit. Machine shared with other jobs (load average
14–46 during these runs), so wall times are inflated; the CPU figure is the fairer one.

| | before | after |
|---|---|---|
| `make bench-char` wall | 454.6 s (previous report, same command) | 107.4 s (above, load 14) |
| ngspice decks | 182 | 272 (shorter) |
| longest serial chain | vmin: 2 rounds of one 16-instance 170 ns deck at 10 ps; an old-code rerun (`python -m lugate.char.run --bench --json …` from a copy of 928dd76) died at this deck's 600 s timeout under load 30–46 | vmin: 3 rounds of 8 one-instance decks at 100 ps, ≤ 12 s each |
| `pytest tests/test_char_calibration.py tests/test_char_primitives.py` | calibration alone 210 s (brief) | both 83 s, pass, tolerances unchanged |

Where the time went before (profile of the old decks, `ngspice -b` with `rusage all`, one setup deck
at slew 0.516 ns): 99 % of the time is device evaluation ("Matrix load"), ~2 ms CPU per Newton
iteration for the 34 PSP devices, ~2.4 iterations per timepoint; timepoints = stop time / 10 ps
because the 10 ps print step caps the internal step (1840 points for an 18 ns deck, 14.7–17.6 s
CPU; 941 at 20 ps; 18092 at 1 ps: 107 s). So CPU is proportional to simulated time, and the old
sequential decks spent ~2/3 of it in an initial capture cycle and settling half-periods. reltol
1e-3 vs 1e-4 made no difference (same 1840 points).

What changed:
- Sequential decks start from stored states (one 4 ns state-writer deck per state, shared with
  leakage; `.nodeset` on every internal node, Q checked at t=0 in every deck); the previous cycle's
  closing clock edge and the data move keep their distance (H, H/2) from the measured edge, since
  a DC start closer to the edge moved hold by 12 ps and setup by 2 ps (weakly held internal
  nodes). Deck ends = last event + slews + 1 ns + 20 ns/pF.
- clk->Q: one deck per (slew, load, edge), each as long as its own load needs.
- Constraint search: each round simulates k offsets (k = cores / running searches, ≥ 2 once
  there is a regula-falsi estimate on log(delay / allowed delay), Illinois step), relaxed and
  both ends in the first round. 8–12 serial rounds per search now (table above); it did not
  reach the ~4 rounds hoped for.
- Vmin: one deck per supply, 3 rounds × 8 points (resolution 3.6 mV over 0.1–1.32 V), 100 ps step
  (10 ps and 100 ps give the same pass/fail at 0.528/0.534 V: 80 s vs 7.5 s CPU per deck).
- Energy: one deck per case.

Figures, dfrbp_1 tt 27 C, before (old-code values run without vmin, `build/prof/oldvals.py` on a
copy of 928dd76) vs after (table above):

| quantity | before | after | diff |
|---|---|---|---|
| clk->Q rise / fall @ 0.0966 ns / 0.0234 pF | 301.0 / 277.3 ps | 301.1 / 277.4 ps | +0.1 / +0.1 (all 64 table entries ≤ 0.2 ps in an intermediate run before the last timeline change) |
| setup rise / fall @ 0.0186 | 152.2 / 148.6 ps | 153.7 / 149.1 ps | +1.5 / +0.5 |
| setup rise / fall @ 0.516 | 226.9 / 202.1 ps | 227.3 / 203.3 ps | +0.4 / +1.2 |
| hold rise / fall @ 0.0186 | -52.0 / -35.8 ps | -52.2 / -35.3 ps | -0.2 / +0.5 |
| hold rise / fall @ 0.516 | -143.6 / -101.6 ps | -143.3 / -101.4 ps | +0.3 / +0.2 |
| min pulse width high / low | 0.6 / 176.4 ps | 0.2 / 177.3 ps | -0.4 / +0.9 |
| leakage, 8 states | | | identical (rel. 2e-6) |
| energy idle / toggle, pin caps | | | identical |
| Vmin | 0.5338 V (old algorithm split into per-supply decks, 10 ps, res 5.4 mV) | 0.534 V (res 3.6 mV) | within resolution |

Setup moves by up to 1.5 ps, slightly more than the 1 ps search resolution: near the boundary the
delay rises ~3 ps per ps of setup, and the left-out initial capture cycle still shifts the delay
there by ~2 ps (probe at x = 202 ps: old 426.2 ps, new 428.3 ps, allowed 426.3 ps).

Not reached: the 60 s goal. After the change the CPU is 748 s = 93 s on 8 cores even on an idle
machine; the largest shares are hold/setup searches (too many rounds and decks), vmin, energy
(two 22.5 ns decks at 10 ps, one of which needed the "timestep too small" retry) and pin
capacitance (one 4 ns deck at 1 ps step, 19 s). Next steps: fewer search rounds (better
interpolation), several offsets per deck, coarser steps where a measurement allows it after
checking the figure does not move.
