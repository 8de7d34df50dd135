# jalousie_seq on sky130hd, run from the project root by flow/run.sh

export DESIGN_NAME = jalousie_seq
export PLATFORM    = sky130hd

export VERILOG_FILES      = rtl/jalousie_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = flow/constraint.sdc
export JALOUSIE_SDC       = flow/constraint.sdc

# The flow takes ABC's target from the SDC's period as written, in ns, and
# hands it to ABC as ps. Give it in ps here.
export ABC_CLOCK_PERIOD_IN_PS = 31250

# Corners
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30

# Timing repair after the clock tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
