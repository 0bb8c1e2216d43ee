# PRE_FLOORPLAN_TCL of the lugate block variants (block/config.mk): the combinational cells of
# lu_clkblock_aux are instantiated by hand and must stay as written.
#
# ORFS's floorplan step runs eliminate_dead_logic, which follows timing arcs only. A transmission
# gate (lu_tgate_x1) and a MOS stack (lu_nstack2_x1, lu_pstack2_x1) have none, and their A, Y, D
# pins are inout; so the cells that drive a net only through them, and all but one of the cells
# on a net with more than one driver (lu_cinv_x1 beside a transmission gate, the two stacks on
# one node), are taken for dead and removed (8 of the 26 cells of lu_clkblock_aux without this).
# dont_touch keeps them through the floorplan step; block/dont_touch_off.tcl (POST_FLOORPLAN_TCL)
# lifts it again, because later steps must be free to buffer the nets these cells load (hold
# repair failed with RSZ-3009 on an input that drives one of them while they stayed dont_touch).
# The clock muxes, clock gates, flip-flops and latches are left out: timing arcs reach them.
foreach inst [get_cells u_aux.*] {
  if {![regexp {^lu_(gfmux|icg|dff|dlat)} [get_property $inst ref_name]]} {
    set_dont_touch $inst
  }
}
