# Clock-slew tolerance of the flip-flops

Made by: `python -m lugate.char.seq_clkslew --report reports/clock_slew.md` (698 s on 8 cores; `make char-clkslew`).

python -m lugate.char.seq_clkslew --report reports/clock_slew.md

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
