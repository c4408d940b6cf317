# ----------------------------------------------------------------
# config.mk   flow configuration of the kit build
# ----------------------------------------------------------------
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG; KIT_BUILD,
# KIT_UTILISATION and KIT_CORES come from the project's Makefile.
KIT_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME         = hustl_kit_slice
export DESIGN_NICKNAME     = hustl_kit_slice
export PLATFORM            = sky130hd

export SYNTH_NETLIST_FILES = $(KIT_BUILD)/hustl_kit_slice.v
export SDC_FILE            = $(KIT_DIR)constraint.sdc
export PDN_TCL             = $(KIT_DIR)pdn.tcl

export CORE_UTILIZATION    = $(KIT_UTILISATION)
export FLOW_VARIANT        = u$(KIT_UTILISATION)
export WORK_HOME           = $(KIT_BUILD)
export NUM_CORES           = $(KIT_CORES)
export OR_SEED             = 1

export DONT_BUFFER_PORTS       = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_LAST_GASP          = 1
export TNS_END_PERCENT         = 0

export PWR_NETS_VOLTAGES = VPWR 1.8
export GND_NETS_VOLTAGES = VGND 0.0
