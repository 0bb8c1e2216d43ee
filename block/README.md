# lugate in OpenROAD-flow-scripts (ihp-sg13g2)

## Using lugate in your own ORFS design

1. Build the views: `make` (GDS, CDL) and `make views` (LEF, Verilog) in this repo, then
   `python -m lugate.flows.block views` (or `make block-views`). This writes `build/block/views/`:
   `lugate.gds` (all fixed cells), `lugate.lef`, `lugate.cdl`, `kit_plus_lugate.cdl`, and
   `liberty/` (the three corner files of `lib/`, keeping only the cells that all three corners
   model: multi-corner STA refuses a cell missing at one corner; today's `lib/` models every
   cell at all three).
2. In your design's `config.mk`, after `DESIGN_NAME` / `PLATFORM = ihp-sg13g2`:

```make
LUGATE_BLOCK   = /path/to/lugate/block
LUGATE_VIEWS   = /path/to/lugate/build/block/views
LUGATE_LIBERTY = $(LUGATE_VIEWS)/liberty
include $(LUGATE_BLOCK)/lugate.mk
```

`lugate.mk` sets (see the file):

| variable | value | why |
|---|---|---|
| `ADDITIONAL_LEFS`, `ADDITIONAL_GDS` | lugate.lef, lugate.gds | physical views |
| `CORNERS` | `slow typ fast` | all three corners in OpenROAD/OpenSTA |
| `ADDITIONAL_TYP_LIBS` / `_SLOW_` / `_FAST_` | lugate_typ_1p20V_27C / slow_1p08V_125C / fast_1p32V_m40C | `ADDITIONAL_TYP_LIBS` is what synthesis reads on this platform |
| `CLKGATE_MAP_FILE` (override) | `cells_clkgate_lugate.v` | the flow's `OPENROAD_CLKGATE` → `lu_icg_x1` |
| `VERILOG_DEFINES` | `-D OPENROAD_CLKGATE` | switches the map file's gate on |
| `TIEHI/TIELO_CELL_AND_PORT` (override) | `lu_tiehi L_HI`, `lu_tielo L_LO` | constants from lugate's ties |
| `FILL_CELLS` | `lu_fill_x8 … _x1` | fill with lugate's fill cells |
| `CDL_FILE` | `kit_plus_lugate.cdl` | reference netlists for the flow's own LVS target |
| `DONT_USE_CELLS` | `lu_dff_tg_x1 lu_dlat_tg_x1` | lugate's transmission-gate reference cells are never the library's choice (dfflibmap would otherwise pick lu_dff_tg_x1, the smaller cell) |
| `DONT_USE_CELLS` | the kit's flip-flops and latches | only once `lib/` models `lu_dff_sg_x1`; synthesis then maps registers to lu_dff_sg_x1 (the smallest rising-edge flip-flop left) |

`override` is needed because the platform's config.mk is read after the design config and
assigns those variables with `=`.

Cells that the Liberty does not model yet can still be instantiated by hand: add
`build/block/views/stubs.v` (blackbox modules, pins only) to `VERILOG_FILES`. Such cells have no
timing in the flow (OpenROAD warns ORD-2011).

## The block in this folder

`rtl/lu_clkblock.v`: a clock-gated register file: NREG registers of W bits (lu_dff_sg_x1), each
behind its own clock gate (`OPENROAD_CLKGATE` → lu_icg_x1); a read port of lu_dgff_x1; a
snapshot bank of lu_dlat_sg_x1 behind a second gated clock; a shadow bank of lu_dlatn_sg_x1
behind lu_icgn_x1; an ID constant (tie cells). The core clock is clk0 or clk1 through the
glitch-free clock mux lu_gfmux2_x2 (S = clk_sel).

`rtl/lu_clkblock_aux.v` (instance `u_aux`) holds, by hand, every other row cell of the library
(issue 49), so that the lugate variants place every one of the 35 cells: lu_inv_x1/_x2/_x4,
lu_cinv_x1, lu_tgate_x1, lu_nstack2_x1 and lu_pstack2_x1 in a combinational output `mix` (two
transmission gates as a mux on re, a clocked inverter and a transmission gate as a mux on we,
the two MOS stacks as one inverter), lu_nand2_x1, lu_nor2_x1, lu_aoi21_x1 and lu_oai21_x1 in
the logic before two of the state bits, and, on
aux_clk from lu_gfmux2_x1, five state bits `aux`: lu_dff_sgb_x1 behind lu_icgs_x1, lu_dff_tg_x1
behind lu_icgs_x2 (SE = scan_en), lu_dlat_sg_x2 behind lu_icg_x2, lu_dlat_tg_x1 and
lu_dlatr_sg_x1 (RESET_B = rst_n) behind lu_icg_x4 (the file's header gives each function).
The flow places the ties (hilomap) and the four fill cells. lu_inv_tap_x1 is there only as a
load on a net of `u_aux` with its output open: its LEF class is CORE WELLTAP, which ORFS counts
as physical-only and leaves out of 6_final.v, so its function would be missing from the
gate-level netlist if it drove anything (the placed, routed cell is in the DRC and LVS).

`block/dont_touch.tcl` (the lugate variants' `PRE_FLOORPLAN_TCL`) marks the instances of
`u_aux` dont_touch. Without it ORFS's floorplan step (`eliminate_dead_logic`, which follows
timing arcs only) removed 8 of its cells: those that reach an output only through a
transmission gate or a MOS stack (no timing arcs, inout pins), and all but one driver of a net
with two (the clocked inverter beside a transmission gate, the two stacks on one node). **In
your own design:** a net built from lu_tgate_x1, lu_cinv_x1, lu_nstack2_x1 or lu_pstack2_x1 needs
the same (`set_dont_touch` on those instances and on the cells that drive them), or the flow
removes it. **No path through them is timed:** the transmission gate and the MOS stacks have no
timing arcs, the clocked inverter none from CLK/CLKB, so STA checks neither setup nor hold on a
path that passes them and the flow's hold repair does not see it. Here they feed only `mix`, an
output the gate-level simulation compares at the end of each cycle. A first version of
`lu_clkblock_aux.v` fed one flip-flop (lu_dff_tg_x1) through them: STA reported hold met at every
corner, and the slow-corner SDF simulation found that flip-flop taking the next cycle's value
(its clock arrives 1.6 ns after clk0's edge, through the two clock cells; the untimed path from
the inputs took 0.5 ns).

**What does not hold yet** (`python -m lugate.flows.block flow|signoff|sta|gls --variant V`,
LUGATE_JOBS=2, 2026-12-19; reports/block.md):

- **The lugate variants' final GDS is not DRC-clean.** The power grid's via stacks from the
  TopMetal1 stripes down to the Metal1 rails put Metal2-Metal5 pads (2.2 × 0.44 µm) on the rails,
  reaching 0.22 µm into each row, and OpenROAD's pdngen does not look at standard cells. The kit's
  cells have no Metal2; lugate's composite cells keep their in-cell Metal2/Metal3 only half a
  space from the cell edge, so where a stripe crosses one of them the kit DRC finds M2.b or M3.b:
  small, one M2.b (lu_gfmux2_x2; NOT_MET.toml `block.small.drc.M2.b`); full, one M2.b and one
  M3.b (lu_gfmux2_x1 beside lu_icgs_x1). A cell fix (their Metal2/Metal3 kept 0.46 µm from the
  top and bottom edges), not made yet: 8 cells are inside that band (NOT_MET.toml
  `<cell>.rail_band`, checked on each cell in `tests/test_sequential_signoff.py`). The in-cell
  router with that band was tried (not landed): 15 of the 17 routed cells route and pass the
  kit DRC and LVS; lu_gfmux2_x1 and _x2 cannot join their three parts (nets SB, S0QB), so the
  mux needs another arrangement first.
- **The full variant fails LVS.** The detailed router leaves the clock wire at one lu_dgff_x1's
  CLK shorted to the cell's own Metal2 (ORFS `5_route_drc.rpt`: Short, Metal2), so the kit LVS
  finds an extra pin on that lu_dgff_x1 and no match. An earlier small run had the same cell's
  CLK as an M2.b marker; the present small run routes it cleanly. CLK has an access point at
  every track phase, but the way out of it passes the cell's own Metal2/Metal3; a cell fix (more
  room around CLK), not made yet. The small variant (the CI block) matches.
- **Setup at the slow corner is not met on the shadow outputs** (lugate variants, −0.51 ns
  small, −0.52 ns full): the shadow latches launch on clk0's falling edge and the clock reaches
  them 1.57 ns later, through lu_gfmux2_x2 (0.47 ns) and lu_icgn_x1 and the tree's buffers,
  against the SDC's 1 ns output delay. The kit variants, whose clock mux is a plain mux2, meet
  it. Typ and fast are met; the gate-level simulation compares outputs at the end of the cycle,
  so it does not see this.

LVS of the small variant matches and gate-level simulation passes at zero delay and with SDF
at all three corners. `config.mk` stops the detailed router after 10 iterations
(`DETAILED_ROUTE_END_ITERATION`, ORFS's default is 64): it reaches the one error it cannot
remove within a few, and the rest cost about 20 minutes of CI on two cores; the kit DRC and LVS
of the final GDS find what is left either way. The full variant's short is what iteration 10
left; whether more iterations remove it was not run (an uncapped run of the full variant before
issue 49 was still at 3 violations on lu_dgff_x1's CLK after 61 iterations, 75 minutes).

`config.mk` variants (`BLOCK_VARIANT`): `full` (W=8, 4 registers), `small` (W=2, 2 registers,
the test block), `kit` / `kit-small` (the same RTL with `rtl/kit_equiv.v`: sg13g2_dfrbp_1,
dlhq_1, dllrq_1, lgcp_1 in place of lugate's cells, a plain mux for lu_gfmux2_x2 (not
glitch-free), and `lu_clkblock_aux` as a whole replaced by the same function from kit cells
(slgcp_1, lgcp_1, dfrbp_1, dlhq_1, dlhrq_1; the kit has no transmission gate, clocked inverter or
MOS stack); for comparison and to check the chain).

```
make block                       # views, ORFS, sign-off, reports/block.md (BLOCK_VARIANT=full)
make block BLOCK_VARIANT=kit
make block-test                  # tests/test_block.py (small + kit-small; part of make test)
python -m lugate.flows.block {views,flow,signoff,sta,gls,power,report,all} --variant V
make block-sta                   # OpenSTA, 3 corners, on the last database of BLOCK_VARIANT
make block-gls                   # Icarus GLS of 6_final.v vs a reference model: zero delay, SDF x 3 corners
make block-power                 # OpenSTA report_power (set_power_activity) + clock-tree figures
make block-pin-access            # OpenROAD pin access of every cell at every track phase
```

Gate-level simulation (`gls`): the routed netlist `6_final.v` with `build/lib/lugate.v`
(`make views`) and the kit's Verilog models, in Icarus Verilog, against a behavioural reference
model of the block written in the testbench (and, as a check of that model, the RTL against it);
random stimulus, outputs compared every cycle; once at zero delay and once per corner with the
SDF that OpenSTA writes from 6_final.odb + 6_final.spef. Icarus splits SDF names at escaped dots
and rejects OpenSTA's `COND` expressions, so the SDF run uses a copy of the netlist and SDF with
escaped names made plain and COND entries dropped (Icarus ignores COND anyway); no delay is
changed. Icarus does not evaluate timing checks. That the comparison can report a difference
is checked by `tests/test_block.py` and `tests/test_block_gls.py`: they apply a deliberate fault
(`tests/cases/gls/reference_fault.patch`: the reference's rdata bit 0 flipped once) to a copy of
the testbench, and the copy must mismatch.

Flow folders and every output are in `build/block/<variant>/` (ORFS's `results/`, `logs/`,
`reports/`; `flow.log`; `signoff/` with the LVS and DRC runs and `signoff.json`).
`tests/test_block.py` builds everything it needs itself (cells, LEF, Verilog, the flow's views)
into a folder of its own, `build/tests/block/run-*/`, with the same layout below it.

Cores: ORFS `NUM_CORES` and OpenROAD `-threads` are `lugate.parallel.jobs()`, i.e. `LUGATE_JOBS`
when set, else `nproc` (`LUGATE_JOBS=3 make block` on a shared machine).

Sign-off DRC is one run of the kit's full deck, density included (`run_drc.py --mp=1
--density_thr=1`: on the small block one run of all tables took 25 s on one core, `--mp=3` 37 s
on three). Violations are listed per rule, the density rules (those of the kit's
`rule_decks/density.drc`) apart. No fill is added yet, so the density rules fire: a figure not
yet met (`NOT_MET.toml`, rows `block.<variant>.density`), never a waived rule.
