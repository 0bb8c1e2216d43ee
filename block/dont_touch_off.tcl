# POST_FLOORPLAN_TCL of the lugate block variants (block/config.mk): lifts the dont_touch that
# block/dont_touch.tcl set on lu_clkblock_aux's combinational cells for the floorplan step's
# eliminate_dead_logic (see there), so that later steps may buffer the nets they load.
foreach inst [get_cells u_aux.*] {
  if {![regexp {^lu_(gfmux|icg|dff|dlat)} [get_property $inst ref_name]]} {
    unset_dont_touch $inst
  }
}
