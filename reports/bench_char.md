# Characterisation speed benchmark

Made by: `make bench-char` (`python -m lugate.char.speed`) on 8 ngspice slots (LUGATE_JOBS, default `nproc`); one ngspice process is one thread (`set num_threads=1` in .spiceinit).

sg13g2_dfrbp_1 (extracted 2.5D CC; the extraction is cached and not timed) at tt_1.20V_27C, the kit's grid: clock->Q 7x7, setup and hold rise/fall 4x4 to 2 ps, minimum pulse width high/low at 4 clock slews, leakage per state, pin capacitance, energy.  Both paths in one run, on the same netlist and cores.

| | legacy | serial | ratio |
|---|---|---|---|
| wall time s | 328.8 | 59.4 | 5.54 |
| ngspice CPU s | 2572.7 | 434.2 | 5.93 |
| ngspice processes (decks) | 1856 | 267 | 6.95 |
| simulations (transients / .op) | 1856 | 792 | 2.34 |
| load average (1 min) at start / end | 4.1 / 7.6 | 6.6 / 6.9 | |
| goal: wall time | | <= 60 s on 8 cores | |
| goal: speed-up (wall) | | | >= 30 |

## Where the time goes: legacy path

| kind | decks | simulations | CPU s | longest deck wall s |
|---|---|---|---|---|
| setup | 866 | 866 | 1181.7 | 3.15 |
| hold | 729 | 729 | 1120.5 | 3.61 |
| mpw_lo | 135 | 135 | 120.1 | 2.06 |
| ckq | 98 | 98 | 107.6 | 2.69 |
| mpw_hi | 24 | 24 | 33.0 | 2.84 |
| energy | 2 | 2 | 5.1 | 2.68 |
| pincap | 1 | 1 | 3.6 | 3.63 |
| leak_op | 1 | 1 | 1.0 | 1.01 |

80 searches: rounds 1-34 (mean 13.5), simulations 3-52 (mean 21.9) per search.

## Where the time goes: serial path

| kind | decks | simulations | CPU s | longest deck wall s |
|---|---|---|---|---|
| hold | 94 | 267 | 157.6 | 3.83 |
| setup | 95 | 270 | 144.2 | 3.92 |
| mpw_lo | 52 | 121 | 52.5 | 2.11 |
| ckq | 14 | 98 | 51.7 | 5.16 |
| mpw_hi | 8 | 32 | 21.1 | 4.63 |
| pincap | 1 | 1 | 3.4 | 3.46 |
| energy | 2 | 2 | 3.1 | 1.80 |
| leak_op | 1 | 1 | 0.6 | 0.63 |

80 searches: rounds 1-7 (mean 3.1), simulations 4-16 (mean 8.6) per search.

## One deck of each kind of the legacy path, profiled

Each deck run again alone with `rusage all`.  read: netlist loading + subcircuit expansion + parsing; analysis: operating point and transient.  A deck that only reads the kit's models takes 0.11 CPU s.

| kind | instances | tstop ns | max step ps | CPU s | read s | analysis s | time points |
|---|---|---|---|---|---|---|---|
| ckq | 1 | 2.91 | 10 | 0.58 | 0.27 | 0.34 | 464 |
| energy | 1 | 27.50 | 10 | 1.52 | 0.24 | 1.31 | 3270 |
| hold | 1 | 7.60 | 10 | 0.90 | 0.26 | 0.67 | 968 |
| leak_op | 8 | nan | nan | 0.93 | 1.25 | 0.07 | 0 |
| mpw_hi | 1 | 21.49 | 10 | 1.70 | 0.29 | 1.45 | 2286 |
| mpw_lo | 1 | 14.81 | 10 | 1.23 | 0.29 | 0.98 | 1623 |
| pincap | 2 | 2.24 | 1 | 3.14 | 0.40 | 2.82 | 2329 |
| setup | 1 | 6.03 | 10 | 0.48 | 0.18 | 0.32 | 752 |

## Same answers: serial against legacy

| quantity | max difference | unit | at (legacy / serial) |
|---|---|---|---|
| clock->Q cell_rise | 0.40 | ps | 958.8 / 958.4 ps, max rel 0.04 % |
| clock->Q cell_fall | 2.70 | ps | 778.6 / 781.3 ps, max rel 0.35 % |
| clock->Q rise_transition | 0.80 | ps | 442.2 / 443.0 ps, max rel 0.19 % |
| clock->Q fall_transition | 1.20 | ps | 330.2 / 331.4 ps, max rel 0.36 % |
| setup_rise | 1.74 | ps | 386.9 / 388.6 ps |
| setup_fall | 2.36 | ps | 294.8 / 297.2 ps |
| hold_rise | 13.16 | ps | -303.2 / -316.4 ps |
| hold_fall | 7.82 | ps | -279.4 / -287.2 ps |
| mpw_hi | 0.00 | ps | 0.0 / 0.0 ps |
| mpw_lo | 0.67 | ps | 526.0 / 525.3 ps |

## Clock gate: EN setup/hold searches (lu_icg_x1, extracted, tt 27 C)

cg_bench.icg_timing at the Liberty's conditions (18.6 ps slews, 23.4 fF on GCLK): the CLK->GCLK delay with EN held 1 and the four EN searches; legacy: one deck per offset, 3 rounds of 6 (2.9 ps); serial: one deck per round for all four, to 2 ps.

| | legacy | serial | ratio |
|---|---|---|---|
| wall time s | 11.5 | 7.0 | 1.65 |
| ngspice CPU s | 56.6 | 6.9 | 8.16 |
| ngspice processes (decks) | 109 | 5 | 21.80 |
| simulations (transients / .op) | 109 | 51 | 2.14 |
| delay ps | 227.88 | 227.34 | |
| setup_rise ps | 13.99 | 15.34 | |
| setup_fall ps | -0.58 | -2.43 | |
| hold_fall ps | 22.74 | 23.70 | |
| hold_rise ps | 34.40 | 34.03 | |

Agreement (cg_bench.disagreements: setup/hold within max(3 ps, 2 resolutions), delay within 1 %): yes.

## The whole library at three corners (views.liberty, what `make liberty` runs)

From scratch: every cell built, extracted (kpex 2.5D CC, LVS checked) and characterised at ff 1.32 V -40 C, tt 1.20 V 27 C, ss 1.08 V 125 C.

| grid | cells | wall time s | of which build + extraction s | command |
|---|---|---|---|---|
| coarse | 35 | 412 | 116 | `-m lugate.views.liberty --fresh --grid coarse --jobs 8 --out /work/main/build/bench_liberty/coarse/lib --work /work/main/build/bench_liberty/coarse/work` |

Goal: the kit grid in <= 15 minutes (900 s) on 8 cores.

