flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
kit_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = storvga_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(flow_dir)/../rtl/storvga_seq.sv)
export SDC_FILE = $(flow_dir)/storvga_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast kit views within 1.6 to 1.98 V and -40 to 85 C (the kit has no 1.98 V view)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# legalising steps
export PRE_DETAIL_PLACE_TCL = $(flow_dir)/conb_padding.tcl
export PRE_CTS_TCL = $(flow_dir)/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(flow_dir)/conb_padding.tcl
