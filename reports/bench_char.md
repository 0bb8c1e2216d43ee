# Characterisation speed benchmark

Made by: `python -m lugate.char.run --bench --report reports/bench_char.md` on 8 cores (`nproc`).

One sequential cell (kit sg13g2_dfrbp_1, extracted 2.5D CC; extraction cached and not timed) at one corner (tt 1.2 V 27 C): clock->Q 4x4 slew x load, setup and hold rise/fall at 2 slew points (bisection to 1 ps), min pulse width high/low, leakage (8 states), energy, pin capacitance, lowest VDD.

| figure | value |
|---|---|
| wall time for the cell at one corner | 454.6 s |
| ngspice decks run | 182 |
| simulations per second | 0.40 |
| goal | <= 60 s on 8 cores |

