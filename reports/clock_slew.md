# Clock-slew tolerance of the flip-flops

Made by: `python -m lugate.char.seq_clkslew --report reports/clock_slew.md` (129 s on 8 cores; `make char-clkslew`).

Bench: a two-stage shift register of the same cell (X0.Q drives X1.D; X1.Q loaded with 10 fF), both clocked by one ideal linear clock ramp of 20-80 % slew s (0-100 % ramp w = s/0.6), period T = max(2 ns, 3 w) (clock rises with its 50 % point at 0.5 T, falls at T), random D on X0 changing at 0.15 T with a 60 ps ramp, 16 cycles, tt models at VDD 1.20 V.  Q0 and Q1 are sampled at 0.78 T (after the rising ramp has ended, before the falling ramp starts); pass = in every cycle Q0 is the D captured at that rising edge and Q1 the previous Q0 (within 10 % of VDD).  The shift register is what makes a slow edge dangerous: X1's D changes (X0's clock->Q) while the same slow edge is still rising, so a race through a partly open master/slave shows up as X1 taking the new value.  Search: a geometric grid of slews, then bisection between the last passing and the first failing slew (all slews below the reported one on the grid pass; the report lists the grid).

lu_dff_sg_x1, lu_dff_sgb_x1, lu_dff_tg_x1 and sg13g2_dfrbp_1: extracted (kpex 2.5D CC, LVS match).

| cell | corner | slowest passing clock slew 20-80 % | first failing | grid (✗ = fail) |
|---|---|---|---|---|
| lu_dff_sg_x1 | tt_1.20V_m40C | 4.05 ns | 4.37 ns | 0.1 0.3 1 3 10✗ 30✗ 100✗ |
| lu_dff_sg_x1 | tt_1.20V_27C | 3 ns | 3.23 ns | 0.1 0.3 1 3 10✗ 30✗ 100✗ |
| lu_dff_sg_x1 | tt_1.20V_125C | 2.44 ns | 2.62 ns | 0.1 0.3 1 3✗ 10✗ 30✗ 100✗ |
| lu_dff_sgb_x1 | tt_1.20V_m40C | 100 ns | passes up to the largest tried, 100 ns | 0.1 0.3 1 3 10 30 100 |
| lu_dff_sgb_x1 | tt_1.20V_27C | 68.6 ns | 74 ns | 0.1 0.3 1 3 10 30 100✗ |
| lu_dff_sgb_x1 | tt_1.20V_125C | 54.8 ns | 59.1 ns | 0.1 0.3 1 3 10 30 100✗ |
| lu_dff_tg_x1 | tt_1.20V_m40C | 59.1 ns | 63.7 ns | 0.1 0.3 1 3 10 30 100✗ |
| lu_dff_tg_x1 | tt_1.20V_27C | 100 ns | passes up to the largest tried, 100 ns | 0.1 0.3 1 3 10 30 100 |
| lu_dff_tg_x1 | tt_1.20V_125C | 100 ns | passes up to the largest tried, 100 ns | 0.1 0.3 1 3 10 30 100 |
| sg13g2_dfrbp_1 | tt_1.20V_m40C | 100 ns | passes up to the largest tried, 100 ns | 0.1 0.3 1 3 10 30 100 |
| sg13g2_dfrbp_1 | tt_1.20V_27C | 100 ns | passes up to the largest tried, 100 ns | 0.1 0.3 1 3 10 30 100 |
| sg13g2_dfrbp_1 | tt_1.20V_125C | 100 ns | passes up to the largest tried, 100 ns | 0.1 0.3 1 3 10 30 100 |

## Why lu_dff_sg_x1 fails: node timings on the schematic

Same bench, schematic netlist of lu_dff_sg_x1 (pre-layout), rising edge of cycle 4 of the pattern, where D = 0 before and after, so X0 holds Q0 = 0 and must not move.  Times are 50 % crossings relative to the clock's 50 % point; 'bench' is the pass/fail of the whole 16-cycle run at that slew (made by `timing_section()` in the same command).

| corner | clock slew 20-80 % | X0 SB↓ | X0 CKB↓ | X0 MFB↑ | X0 CK2↑ | X1 CK2↑ (X1 master closed) | V(CLK) at SB↓ / CKB↓ | glitch window MFB↑ − SB↓ | Q0 peak (stored 0) | bench |
|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 °C | 0.3 ns | +81 | +111 | +189 | +158 | +157 | 0.794 / 0.867 V | 108 ps | 0.58 V | pass |
| tt -40 °C | 2 ns | +143 | +281 | +417 | +375 | +390 | 0.651 / 0.701 V | 274 ps | 1.03 V | pass |
| tt -40 °C | 3.5 ns | +137 | +364 | +525 | +478 | +495 | 0.628 / 0.675 V | 388 ps | 1.17 V | pass |
| tt 27 °C | 0.3 ns | +69 | +102 | +180 | +148 | +147 | 0.767 / 0.844 V | 110 ps | 0.58 V | pass |
| tt 27 °C | 2 ns | +81 | +241 | +371 | +329 | +346 | 0.629 / 0.687 V | 290 ps | 1.06 V | pass |
| tt 27 °C | 3.5 ns | +38 | +307 | +463 | +413 | +418 | 0.608 / 0.663 V | 425 ps | 1.19 V | FAIL |
| tt 125 °C | 0.3 ns | +56 | +93 | +171 | +138 | +138 | 0.735 / 0.824 V | 115 ps | 0.60 V | pass |
| tt 125 °C | 2 ns | +4 | +212 | +333 | +292 | +303 | 0.601 / 0.676 V | 329 ps | 1.13 V | pass |
| tt 125 °C | 3.5 ns | -89 | +268 | +418 | +362 | +338 | 0.582 / 0.655 V | 506 ps | 1.21 V | FAIL |

Mechanism: the slave's feedback gate N4 = NOR(Q, CLK) is reset by the raw clock, while its input gate N3 = NOR(QM, CKB) only becomes valid once CKB has fallen.  Between SB↓ and MFB↑ both inputs of N5 are 0, so a stored Q = 0 is pulled to 1: a glitch on Q at every rising edge with D = Q = 0.  At a fast edge the window is a few tens of ps; at a slow edge it is set by the difference between the clock voltage at which N4 switches (two parallel NMOS against two series PMOS: a low threshold) and the one at which the clock inverter I1 switches, divided by the clock's slope, so it grows in proportion to the slew.  The glitch on Q0 is X1's D while X1's master is still open (X1's CK2 has not risen yet), so X1 captures a 1 instead of the stored 0 (every failing check of the bench at 27 °C is X1 expecting 0 and reading 1).  The threshold gap widens when hot (columns V(CLK) at SB↓ / CKB↓): hence the lower slew limit at 125 °C.  The extracted cell fails the same way at about the same slews (table above vs the schematic's 3.76 / 3.0 ns at -40 / 27 °C from `--variants base`).

lu_dff_sgb_x1 removes the window: its N4 = AOI21(CLK & CK2, QI) is reset only when CLK and CK2 are both high (after CKB has made MFB valid) and released as soon as CLK falls (before CKB resets N3), and Q is buffered by two inverters (QI stays inside).
