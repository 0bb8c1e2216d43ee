# ORFS design config of lugate's test block (make block; flow folders under build/block/).
# Run from a work folder: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<repo>/block/config.mk
#
# BLOCK_VARIANT: full       W=8, 4 registers, lugate cells
#                small      the reduced test block (W=2, 2 registers), lugate cells
#                kit        as full, with the kit's equivalents (rtl/kit_equiv.v, which also
#                           stands in for rtl/lu_clkblock_aux.v), no lugate views
#                kit-small  as small, kit equivalents
LUGATE_BLOCK := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM    = ihp-sg13g2
export DESIGN_NAME = lu_clkblock
BLOCK_VARIANT ?= full
export DESIGN_NICKNAME = lu_clkblock_$(BLOCK_VARIANT)

export VERILOG_FILES = $(LUGATE_BLOCK)/rtl/lu_clkblock.v

ifneq ($(filter kit kit-small,$(BLOCK_VARIANT)),)
  # kit equivalents: the flow's clock gate goes through the same map file to the lu_icg_x1
  # stand-in (sg13g2_lgcp_1)
  export VERILOG_FILES += $(LUGATE_BLOCK)/rtl/kit_equiv.v
  override export CLKGATE_MAP_FILE = $(LUGATE_BLOCK)/cells_clkgate_lugate.v
  export VERILOG_DEFINES += -D OPENROAD_CLKGATE
else
  export VERILOG_FILES += $(LUGATE_BLOCK)/rtl/lu_clkblock_aux.v
  export PRE_FLOORPLAN_TCL = $(LUGATE_BLOCK)/dont_touch.tcl
  export POST_FLOORPLAN_TCL = $(LUGATE_BLOCK)/dont_touch_off.tcl
  include $(LUGATE_BLOCK)/lugate.mk
  # Blackbox modules for the lugate cells the Liberty in $(LUGATE_LIBERTY) does not model yet
  # (written by `python -m lugate.flows.block views`; absent once the Liberty is complete)
  ifneq ($(wildcard $(LUGATE_VIEWS)/stubs.v),)
    export VERILOG_FILES += $(LUGATE_VIEWS)/stubs.v
  endif
  ifeq ($(LUGATE_FF_MAPPED),1)
    export VERILOG_DEFINES += -D LUGATE_MAP_FF
  endif
endif

ifneq ($(filter small kit-small,$(BLOCK_VARIANT)),)
  export VERILOG_TOP_PARAMS = W 2 AW 1 NREG 2
  # the platform's power grid needs a core of ~60 um at least (TopMetal1 straps)
  export DIE_AREA  = 0 0 110 110
  export CORE_AREA = 17.5 17.5 92.5 92.5
else
  export CORE_UTILIZATION = 40
endif
export SDC_FILE = $(LUGATE_BLOCK)/constraint.sdc

export PLACE_DENSITY ?= 0.60
export TNS_END_PERCENT = 100
# The detailed router's iterations, by count (ORFS's default is 64). In the lugate variants it
# converges to one Metal2 spacing error at lu_dgff_x1's CLK within a few iterations and then
# cannot remove it (the cell's CLK is walled in by its own Metal2/Metal3: NOT_MET.toml
# block.<variant>.drc.*); the other 54 iterations cost about 20 minutes of CI on two cores for
# nothing. What is left is caught by the kit DRC of the final GDS either way.
export DETAILED_ROUTE_END_ITERATION = 10
