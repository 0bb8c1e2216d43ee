# Calibration against the kit Liberty: causes of the differences (hand-written)

Goes with reports/calibration.md (`make char-calibration`, netlists `schematic` and `cc`).
That run was still going when this was written (machine load 50-75 on 8 cores); the figures
for the fixed bench below are from `python -m lugate.char.calibrate --engine schematic
--report build/prof/cal_sch.md` (same subset and corners, code of commit 4e7eae2 except the
pin-capacitance window, which was then 0-100 % of the edge), and from the probes named.

Summary of that run (pre-layout kit netlists, typ/slow/fast, driver-shaped inputs):
combinational delay worst +9.1 % (nand2_1 slow; inv_1 within 2.8 %), output slew worst
+11.0 %, dfrbp_1 clk->Q within -2.4 % (cell_fall -6.2 ps), dlhq_1 GATE->Q within -3.7 %
(cell_fall slow -12.6 ps), setup within 11.9 ps, hold within 6.3 ps.  Extracted (cc) clk->Q at
typ, 0.0966 ns / 23.4 fF (`clk_to_q` on `kit_cell(name, "cc")`): dfrbp_1 309.7/285.6 ps
(+8.1/+9.2 % over the kit), dlhq_1 280.4/282.3 ps (+11.7/+12.2 %); pre-layout 287.1/255.4 and
246.7/242.2 ps.  Pin capacitance with the 20-80 % window (`bench.pin_caps`, typ, pre-layout /
extracted, kit rise/fall): inv_1 A 2.95/2.87 and 3.25/3.16 fF (kit 2.92/2.82); nand2_1 A
2.77/2.87 and 3.15/3.25 (kit 2.93/2.84), B 3.36/2.84 and 3.72/3.20 (kit 3.10/2.86); dfrbp_1 CLK
3.49/3.29 (kit 2.97/2.54), D 1.37/1.39 (kit 1.42/1.68); dlhq_1 D 2.74/2.61 (kit 2.31/2.25),
GATE 3.16/2.84 (kit 2.58/1.69).

**Delay: the cause was our input waveform (fixed).** The kit Liberty header gives delay
thresholds 50/50 % and slew thresholds 20/80 % with `slew_derate_from_library : 1`, the same
as ours, so the index slews need no conversion.  But the bench drove inputs with an ideal
linear ramp of that 20-80 % slew, which reaches the rail 0.83 slews after its 50 % point.  A
real driver's edge has the same 20-80 % time and a long tail above 80 % (the kit inv_1 driving
30 fF: 93 % at +1.0 slew, 99.5 % at +1.8..2.2 slews, `bench.driver_shape`), and a cell with a
large load is still switching while its input crawls through that tail.  With the linear ramp
inv_1/nand2_1 were 8-13 % fast at slew 0.0966 ns / 23.4-108 fF and within 2 % at 0.0186 ns
(previous version of this file).  Probe: kit inv_1 (extracted) driven by a kit inv_1 with
26 fF on its output (falling slew 92.5 ps) gave A->Y rise 126.5 ps, kit Liberty 127.4 ps at
96.6 ps slew; the linear ramp gave 117.1 ps.  Every bench now shapes its input edges like
that driver (one ngspice run per corner, scaled to the requested 20-80 % time; the same edges
drive the clock, the data and the combinational inputs).

**dlhq_1 GATE->Q +17 %: a bench bug (fixed).** The latch's "clock->Q" experiment moved D
while the latch was open, so it measured D->Q and compared it with the kit's GATE->Q.  Our
old 294/260 ps was the kit's D->Q 277/246 ps plus the extraction share below.  clk_to_q now
sets D while the latch is closed and times Q from the opening GATE edge (`ckq_open`).

**Extraction: the kit Liberty matches the pre-layout netlists.** With the two fixes above,
the extracted (2.5D CC) sequential cells are slower than the kit Liberty by their layout
parasitics (+8..+12 % clk->Q, above), while the kit's own pre-layout netlists reproduce
the kit Liberty.  The calibration test therefore checks the bench on the netlist
the kit Liberty was evidently made from (`calibrate.run(engine="schematic")`), at the
issue's 10 % delay aim; lugate-vs-kit comparisons stay extracted against extracted.
Extraction engine: CC adds capacitance only; MAGIC RC (not run here) adds resistance too and
is slower still (TOOLCHAIN.md: dfrbp_1 241/222 ps CC vs 248/235 ps RC).

**Pin capacitance: the cause was the integration window (fixed), and extraction.** The bench
integrated the input source's current from before the input edge to 0.8 ns after it, so it
counted the gate-drain (Miller) charge the pin draws while the output is still switching
after the input has settled, and divided by VDD: 4.10 fF on the extracted inv_1 A (kit
2.87 fF).  Charge drawn after the driver's edge has passed its 80 % point does not load the
transition the driver's slew describes.  pin_caps now integrates the charge while the pin's
own edge goes from 20 % to 80 % (the Liberty slew thresholds) and divides by 0.6 VDD.
Window probe (kit pre-layout inv_1, tt 25 C, linear ramp 96.6 ps, 23.4 fF): 0-100 % of the
ramp 3.01 fF, 10-90 % 2.95 fF, 20-80 % 2.91 fF, ramp + 0.8 ns 3.75 fF.  The extracted inv_1
adds 0.29 fF of wiring on A (kpex netlist), which the kit figure does not contain.
Sequential-cell inputs stay up to 68 % above the kit (figures above): their value depends on the
internal state during the measurement (our state: every input low, clock inactive) and on the
internal clock inverter switching inside the window; the kit does not state its states, and
this is not resolved (test bound: factor 1.75, the measured state plus a margin).

**Setup/hold**: criterion 10 % clk->Q push-out on 23.4 fF, same for all cells.  On the
pre-layout netlists with driver-shaped edges, dfrbp_1 setup is +11..+12 ps over the kit and
hold, dlhq_1 setup/hold within 7 ps; the +31..+41 ps of the previous version came mostly from
the extraction (the kit's criterion is not stated in its Liberty).

**Leakage** (unchanged): slow (ss 125 C) within 5 %; typ ours 10-40 % lower; fast (ff -40 C)
ours up to 5x lower on inv_1/nand2_1 (tens of pW).  We count only the VDD supply current.
Hypothesis, not checked: the kit figures include gate leakage drawn through the inputs, which
dominates at -40 C where subthreshold leakage is tiny.

**Test tolerances** (tests/test_char_calibration.py, pre-layout netlists, this subset): delay
(combinational and clock->Q) 10 % (was 12 % / 20 %), output slew 15 % (was 20 %), setup/hold
25 ps (was 50), pin capacitance 10 % on combinational inputs and factor 1.75 on sequential
inputs (new), leakage factor 2 (typ, slow) and 6 (fast) (unchanged).
