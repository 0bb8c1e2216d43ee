# tests/cases

Inputs the project writes for its tests, committed (one line at the top of each names its test):

- `cg_two_edges.v` — tests/test_clockgate_liberty.py: two enabled registers, one per clock edge.
- `cg_posedge_en.v` — tests/test_liberty.py: one enabled register on the rising clock.
- `gls_escaped_names.v`, `gls_escaped_names.sdf` — tests/test_block_gls.py: a netlist with escaped
  instance names and its SDF (the rewrite for Icarus); SDF has no comment syntax, so its test names it.
- `routes/router_edit.patch` — tests/test_routes.py: a deliberate test bug, a change to the
  in-cell router's code (rip-up budget 30 -> 29) made without `make routes`, applied to a copy of
  src/; every route file must then count as stale.
- `gls/reference_fault.patch` — tests/test_block.py, tests/test_block_gls.py: a deliberate test
  bug, the block testbench's reference model with rdata bit 0 flipped once (cycle 40), applied to
  a copy of the written testbench; the gate-level comparison must report it.
- `liberty/nand2_wider.patch` — tests/test_liberty_regen.py: a deliberate test bug, lu_nand2_x1
  drawn with a 0.84 um NMOS (0.74 um in the product), applied to a copy of src/; the committed
  Liberty's inputs record must name the cell's GDS and CDL as changed.
- `liberty/harness_edit.patch` — tests/test_liberty_regen.py: a deliberate test bug, the
  harness's OUT_STEPS 10 -> 12 made without `make liberty`, applied to a copy of src/; the
  inputs record must name lugate/char/bench.py as changed.
- `planted/gatb_space.patch` — tests/test_planted_faults.py: a deliberate test bug, every
  uncontacted gate-to-gate diffusion column drawn one grid step below Gat.b, applied to a copy of
  src/; the stack that copy draws must fail the kit DRC with Gat.b, the product's stack beside it
  must not.
