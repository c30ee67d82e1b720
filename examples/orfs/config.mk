# OpenROAD-flow-scripts design: the Zalvo SRAM macro registered in a small core on ihp-sg13g2.
# Run from the project: `make orfs-example` (ZALVO_MACRO=16x16 or 64x32). The variables the
# project's make passes in: ZALVO_EXAMPLE (this folder), ZALVO_LEF, ZALVO_GDS, ZALVO_LIB_TYP/
# SLOW/FAST (the macro's views), ZALVO_MACRO, DIE_AREA/CORE_AREA (from the macro size).
export DESIGN_NAME     = zalvo_orfs_top
export DESIGN_NICKNAME = zalvo_$(ZALVO_MACRO)
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(ZALVO_EXAMPLE)/zalvo_orfs_top.v
export SDC_FILE        = $(ZALVO_EXAMPLE)/constraint.sdc
ifeq ($(ZALVO_MACRO),64x32)
export VERILOG_DEFINES = -DZALVO_64X32
endif

# the macro: abstract, layout and timing (the platform reads only the per-corner lists)
export ADDITIONAL_LEFS      = $(ZALVO_LEF)
export ADDITIONAL_GDS       = $(ZALVO_GDS)
export ADDITIONAL_TYP_LIBS  = $(ZALVO_LIB_TYP)
export ADDITIONAL_SLOW_LIBS = $(ZALVO_LIB_SLOW)
export ADDITIONAL_FAST_LIBS = $(ZALVO_LIB_FAST)

# floor plan: the core holds the macro with its halo; the power ring needs 20 um between die and
# core, and a core of at least 100 um
export MACRO_PLACE_HALO = 10 10
export PDN_TCL          = $(ZALVO_EXAMPLE)/pdn.tcl
export PLACE_DENSITY    = 0.60
export NUM_CORES       ?= 2
