# ORFS design configuration of blocks/pulse_block.v on the pulse-rack platform
# (platform/pulse_rack).  Used by pulse_rack/orfs.py; paths relative to this file.
export DESIGN_NAME     = pulse_block
export DESIGN_NICKNAME = pulse_block
export PLATFORM        = pulse_rack

export PULSE_RACK_BLOCKS := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(PULSE_RACK_BLOCKS)/pulse_block.v
export SDC_FILE      = $(PULSE_RACK_BLOCKS)/pulse_block.sdc

export CORE_UTILIZATION = 40
export TNS_END_PERCENT  = 100
