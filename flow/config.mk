FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME   = ophlna_seq
export PLATFORM      = sky130hd
export VERILOG_FILES = $(FLOW_DIR)/../rtl/ophlna_seq.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# CORNERS
# Repair sees both ends of the kit's range, not only the platform's typical view. At -40 C
# the ss view is the slower of the two 1.60 V views and the ff view the faster for hold.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# PORT BUFFERS
# Left to itself, buffer_ports picks the delay cell clkdlybuf4s15_1, which adds about
# 0.5 ns at the slow corner to the path from en to bias_en that starts the bias.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# FLOOR PLAN
# Large enough for two met4 and two met5 straps of the stock power grid (27 um pitch).
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
