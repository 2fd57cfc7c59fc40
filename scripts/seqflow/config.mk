export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQFLOW_DIR)/seq.sv
export SDC_FILE = $(SEQFLOW_DIR)/seq.sdc

export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.3

# the flow repairs both Liberty corners that are timed afterwards
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

export EQUIVALENCE_CHECK = 0
export SKIP_REPORT_METRICS = 1
