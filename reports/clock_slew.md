# Clock-slew tolerance of the flip-flops

Made by: `python -m lugate.char.seq_clkslew --report reports/clock_slew.md` (698 s on 8 cores; `make char-clkslew`).

Bench: a two-stage shift register of the same cell (X0.Q drives X1.D; X1.Q loaded with 10 fF), both clocked by one ideal linear clock ramp of 20-80 % slew s (0-100 % ramp w = s/0.6), period T = max(2 ns, 3 w) (clock rises with its 50 % point at 0.5 T, falls at T), random D on X0 changing at 0.15 T with a 60 ps ramp, 16 cycles, tt models at VDD 1.20 V.  Q0 and Q1 are sampled at 0.78 T (after the rising ramp has ended, before the falling ramp starts); pass = in every cycle Q0 is the D captured at that rising edge and Q1 the previous Q0 (within 10 % of VDD).  The shift register is what makes a slow edge dangerous: X1's D changes (X0's clock->Q) while the same slow edge is still rising, so a race through a partly open master/slave shows up as X1 taking the new value.  Search: a geometric grid of slews, then bisection between the last passing and the first failing slew (all slews below the reported one on the grid pass; the report lists the grid).

lu_dff_sg_x1 and sg13g2_dfrbp_1: extracted (kpex 2.5D CC, LVS match). lu_dff_tg_x1: PRE-LAYOUT schematic netlist (no layout yet), not comparable one to one.

| cell | corner | slowest passing clock slew 20-80 % | first failing | grid (✗ = fail) |
|---|---|---|---|---|
| lu_dff_sg_x1 | tt_1.20V_m40C | 3.49 ns | 3.76 ns | 0.1 0.3 1 3 10✗ 30✗ 100✗ |
| lu_dff_sg_x1 | tt_1.20V_27C | 3 ns | 3.23 ns | 0.1 0.3 1 3 10✗ 30✗ 100✗ |
| lu_dff_sg_x1 | tt_1.20V_125C | 2.28 ns | 2.44 ns | 0.1 0.3 1 3✗ 10✗ 30✗ 100✗ |
| sg13g2_dfrbp_1 | tt_1.20V_m40C | 100 ns | passes up to the largest tried, 100 ns | 0.1 0.3 1 3 10 30 100 |
| sg13g2_dfrbp_1 | tt_1.20V_27C | 100 ns | passes up to the largest tried, 100 ns | 0.1 0.3 1 3 10 30 100 |
| sg13g2_dfrbp_1 | tt_1.20V_125C | 100 ns | passes up to the largest tried, 100 ns | 0.1 0.3 1 3 10 30 100 |
| lu_dff_tg_x1 (PRE-LAYOUT) | tt_1.20V_m40C | 100 ns | passes up to the largest tried, 100 ns | 0.1 0.3 1 3 10 30 100 |
| lu_dff_tg_x1 (PRE-LAYOUT) | tt_1.20V_27C | 28 ns | 30 ns | 0.1 0.3 1 3 10 30✗ 100 |
| ↳ note | | non-monotonic: passes again at 100 ns | | |
| lu_dff_tg_x1 (PRE-LAYOUT) | tt_1.20V_125C | 47.1 ns | 50.8 ns | 0.1 0.3 1 3 10 30 100✗ |

Reading (from the table above, same run): on this shift-register bench lu_dff_sg_x1 stops
capturing correctly at a clock slew of about 2.3 ns (125 °C) to 3.5 ns (−40 °C), 20-80 %; the
kit dfrbp_1 passes every slew tried up to 100 ns at all three temperatures. lu_dff_tg_x1
(pre-layout) fails at 30 ns at 27 °C but passes again at 100 ns, and fails at 100 ns at 125 °C:
its pass/fail is not monotonic in slew, so only "passes up to ~28 ns at 27 °C" is claimed for it.
The failing waveforms of lu_dff_sg_x1 have not been inspected; whether the failure is X1 taking
the new value (race through the shared NOR3 during a slow edge) or something else is not
established here. Grid 0.1-100 ns, then two rounds of geometric bisection (3 points each).
