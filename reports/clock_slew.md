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
The failure mechanism of lu_dff_sg_x1 is in the section below (node timings). Grid 0.1-100 ns, then two rounds of geometric bisection (3 points each).

## Why lu_dff_sg_x1 fails: node timings on the schematic

Made by: `python -c "from lugate.char import seq_clkslew as cs; print('\n'.join(cs.timing_section()))"`
(2200 s wall on a machine at load ~30; the full `make char-clkslew`, which now also writes this
section, was not re-run).  Same bench as above, schematic netlist of lu_dff_sg_x1 (pre-layout),
rising edge of cycle 4 of the pattern, where D = 0 before and after, so X0 stores Q0 = 0 and must
not move.  Times are 50 % crossings in ps relative to the clock's 50 % point; 'bench' is the
pass/fail of the whole 16-cycle run at that slew.

| corner | clock slew 20-80 % | X0 SB↓ | X0 CKB↓ | X0 MFB↑ | X0 CK2↑ | X1 CK2↑ (X1 master closed) | V(CLK) at SB↓ / CKB↓ | glitch window MFB↑ − SB↓ | Q0 peak (stored 0) | bench |
|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 °C | 0.3 ns | +81 | +111 | +189 | +158 | +157 | 0.794 / 0.867 V | 108 ps | 0.58 V | pass |
| tt -40 °C | 2 ns | +143 | +281 | +417 | +375 | +390 | 0.651 / 0.701 V | 274 ps | 1.03 V | pass |
| tt -40 °C | 3.5 ns | +137 | +364 | +525 | +478 | +495 | 0.628 / 0.675 V | 388 ps | 1.17 V | pass |
| tt 27 °C | 0.3 ns | +69 | +102 | +180 | +148 | +147 | 0.767 / 0.844 V | 110 ps | 0.58 V | pass |
| tt 27 °C | 2 ns | +81 | +241 | +371 | +329 | +346 | 0.629 / 0.687 V | 290 ps | 1.06 V | pass |
| tt 27 °C | 3.5 ns | +38 | +307 | +463 | +413 | +418 | 0.608 / 0.663 V | 425 ps | 1.19 V | FAIL |
| tt 125 °C | 0.3 ns | +56 | +93 | +171 | +138 | +138 | 0.735 / 0.824 V | 115 ps | 0.60 V | pass |
| tt 125 °C | 2 ns | SimError: ngspice failed (-9) on /work/main/build/char/lu_dff_sg_x1/tt_1.20V_125C/clkslew_nodes_26580_7.sp; see /work/main/build/c | | | | | | | | |
| tt 125 °C | 3.5 ns | SimError: ngspice failed (-9) on /work/main/build/char/lu_dff_sg_x1/tt_1.20V_125C/clkslew_nodes_26580_8.sp; see /work/main/build/c | | | | | | | | |

The two 125 °C rows at 2 and 3.5 ns were killed (ngspice -9, the 600 s deck timeout on the
loaded machine) and are not measured here.

Mechanism (read from the rows above):
- The slave's feedback gate N4 = NOR(Q, CLK) is reset by the raw clock: SB falls when CLK
  reaches 0.61-0.65 V at slow edges.
- Its input gate N3 = NOR(QM, CKB) only becomes valid once CKB has fallen, which needs CLK at
  0.66-0.70 V (the clock inverter I1 switches later than N4's two parallel NMOS do).
- Between SB↓ and MFB↑ both inputs of N5 are 0, so a stored Q = 0 is pulled towards 1.  This is a
  glitch on Q at every rising edge where D = Q = 0.
- How long the glitch lasts ("glitch window" column) is the threshold gap divided by the clock's
  slope, plus gate delays.  It grows with the slew: 110 ps at 0.3 ns, 290 ps at 2 ns and 425 ps at
  3.5 ns (27 °C).  The glitch's peak grows with it, from 0.58 V to 1.19 V.
- The glitch on Q0 is X1's D while X1's master is still open (X1's CK2 rises about 400 ps after
  the clock's 50 % point).  X1 therefore captures a 1 instead of the stored 0.  This is a hold failure that
  X0's own glitch causes, not a race inside one cell.
- Why it is worse hot: the gap between the clock voltages at SB↓ and CKB↓ widens with
  temperature.  At 0.3 ns it is 73 mV at −40 °C, 77 mV at 27 °C and 89 mV at 125 °C.  At the
  same time the gates behind CKB↓ (N3, then N5) get slower.  So the same window is reached at a
  smaller slew: the extracted cell stops at 3.49 / 3.0 / 2.28 ns.
- Fix (pre-layout, reports/seq_sizing.md): make N4 an AOI21 that is reset only while CLK AND CK2
  are high (`python -m lugate.char.seq_clkslew --variants aoi`).
