# ORFS design config of lugate's test block (make block; flow folders under build/block/).
# Run from a work folder: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<repo>/block/config.mk
LUGATE_BLOCK := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM    = ihp-sg13g2
export DESIGN_NAME = lu_clkblock
# BLOCK_VARIANT: full (W=8, 4 registers) or small (the reduced test block, W=2, 2 registers)
BLOCK_VARIANT ?= full
export DESIGN_NICKNAME = lu_clkblock_$(BLOCK_VARIANT)

include $(LUGATE_BLOCK)/lugate.mk

export VERILOG_FILES = $(LUGATE_BLOCK)/rtl/lu_clkblock.v
# Blackbox modules for the lugate cells the Liberty in $(LUGATE_LIBERTY) does not model yet
# (written by `python -m lugate.flows.block views`; empty once the Liberty is complete)
ifneq ($(wildcard $(LUGATE_VIEWS)/stubs.v),)
  export VERILOG_FILES += $(LUGATE_VIEWS)/stubs.v
endif
ifeq ($(LUGATE_FF_MAPPED),1)
  export VERILOG_DEFINES += -D LUGATE_MAP_FF
endif
ifeq ($(BLOCK_VARIANT),small)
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
