# pewlc_cal through the kit's stock OpenROAD flow (ORFS at $FLOW_HOME), platform sky130hd.
# Run it with flow/run.sh, which sets PEWLC_ROOT and WORK_HOME=build/flow.
PEWLC_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = pewlc_cal
export DESIGN_NICKNAME = pewlc_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PEWLC_ROOT)/rtl/pewlc_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PEWLC_ROOT)/flow/constraint.sdc

# The stock flow repairs one corner unless it is given both. Slow: ss, 1.60 V (below the 1.62 V
# minimum supply), 100 C (above 85 C). Fast: ff, 1.95 V (the kit's nearest to 1.98 V), -40 C.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# About 60 cells: a fixed 50 um core leaves room for one met4 and one met5 strap of the
# platform's grid (pitch 27 um).
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.45

export NUM_CORES = 2
