# ORFS design config of lugate's test block (make block; flow folders under build/block/).
# Run from a work folder: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<repo>/block/config.mk
#
# BLOCK_VARIANT: full       W=8, 4 registers, lugate cells
#                small      the reduced test block (W=2, 2 registers), lugate cells
#                kit        as full, with the kit's equivalents (rtl/kit_equiv.v), no lugate views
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
