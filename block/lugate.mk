# lugate in an OpenROAD-flow-scripts design config (platform ihp-sg13g2).
#
# Copy this fragment into your config.mk (after DESIGN_NAME/PLATFORM), or `include` it, with
#   LUGATE_VIEWS   folder with lugate.lef, lugate.gds, lugate.cdl (python -m lugate.flows.block views)
#   LUGATE_LIBERTY folder with lugate_{typ_1p20V_27C,slow_1p08V_125C,fast_1p32V_m40C}.lib
#   LUGATE_BLOCK   folder of this file (for the clock-gate map)
#
# `override` is needed where the platform's config.mk (read AFTER the design config) assigns
# with `=`: CLKGATE_MAP_FILE, TIEHI/TIELO_CELL_AND_PORT, CDL_FILE is `?=` but set here anyway.
LUGATE_BLOCK   ?= $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
LUGATE_VIEWS   ?= $(LUGATE_BLOCK)/../build/block/views
LUGATE_LIBERTY ?= $(LUGATE_BLOCK)/../lib

# Physical views
export ADDITIONAL_LEFS += $(LUGATE_VIEWS)/lugate.lef
export ADDITIONAL_GDS  += $(LUGATE_VIEWS)/lugate.gds

# Liberty at all three corners (ADDITIONAL_TYP_LIBS is the one synthesis reads on this platform)
export CORNERS = slow typ fast
export ADDITIONAL_TYP_LIBS  += $(LUGATE_LIBERTY)/lugate_typ_1p20V_27C.lib
export ADDITIONAL_SLOW_LIBS += $(LUGATE_LIBERTY)/lugate_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(LUGATE_LIBERTY)/lugate_fast_1p32V_m40C.lib

# The flow's clock-gate module -> lu_icg_x1
override export CLKGATE_MAP_FILE = $(LUGATE_BLOCK)/cells_clkgate_lugate.v
export VERILOG_DEFINES += -D OPENROAD_CLKGATE

# Constants from lugate's tie cells
override export TIEHI_CELL_AND_PORT = lu_tiehi L_HI
override export TIELO_CELL_AND_PORT = lu_tielo L_LO

# Fill with lugate's fill cells (rails, well and substrate ties only)
export FILL_CELLS = lu_fill_x8 lu_fill_x4 lu_fill_x2 lu_fill_x1

# Reference netlists for the flow's own LVS target (the sign-off in lugate uses
# write_cdl -include_fillers + these two files, see src/lugate/flows/block.py)
export CDL_FILE = $(LUGATE_VIEWS)/kit_plus_lugate.cdl

# lugate's reference cells (transmission-gate flip-flop and latch, kept in the library for
# comparison) are never the library's choice: dont_use in synthesis (dfflibmap, abc) and in
# OpenROAD's resizer. Without this, dfflibmap picks lu_dff_tg_x1 (19 sites) over the thesis
# flip-flop lu_dff_sg_x1 (20 sites), being the smaller cell.
export DONT_USE_CELLS += lu_dff_tg_x1 lu_dlat_tg_x1

# Flip-flops: once lugate's Liberty has lu_dff_sg_x1, make the kit's sequential cells dont_use
# so that synthesis maps registers to lugate's flip-flop (lu_dff_sg_x1: with the references
# dont_use it is the smallest rising-edge flip-flop left; lu_dff_sgb_x1 is 23 sites).
ifneq ($(shell grep -l 'cell (lu_dff_sg_x1)' $(LUGATE_LIBERTY)/lugate_typ_1p20V_27C.lib 2>/dev/null),)
  export DONT_USE_CELLS += sg13g2_dfrbp_1 sg13g2_dfrbpq_1 sg13g2_dfrbpq_2 sg13g2_sdfbbp_1 \
                           sg13g2_sdfrbp_1 sg13g2_sdfrbp_2 sg13g2_sdfrbpq_1 sg13g2_sdfrbpq_2 \
                           sg13g2_dlhq_1 sg13g2_dlhr_1 sg13g2_dlhrq_1 sg13g2_dllr_1 sg13g2_dllrq_1 \
                           sg13g2_dfrbp_2
  export LUGATE_FF_MAPPED = 1
endif
