# ============================================================================
# config.mk - OpenROAD flow settings of the restore sequencer
# ============================================================================
SEQ_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME   = rubias_seq
export PLATFORM      = sky130hd
export VERILOG_FILES = $(SEQ_FLOW)/../../rtl/rubias_seq.sv
export SDC_FILE      = $(SEQ_FLOW)/constraint.sdc

# A 1 kHz clock leaves timing nothing to do, so ABC maps for area
export ABC_AREA      = 1
