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
