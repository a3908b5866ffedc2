# Bus test logic of both ends through the stock flow on sky130hd
ELLSI_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ellsi_bus_test_logic
export DESIGN_NICKNAME = ellsi_bus_test_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(ELLSI_ROOT)/rtl/, \
    ellsi_bus_prbs7.sv ellsi_bus_checker.sv ellsi_bus_tx_logic.sv ellsi_bus_rx_logic.sv \
    ellsi_bus_test_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ELLSI_ROOT)/flow/ellsi_bus_test_logic.sdc

# SDC_FILE is gone by the time POST_CTS_TCL runs, so the SDC is passed again under our own name
export ELLSI_SDC = $(SDC_FILE)

# the single link's library corners (flow/config.mk)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90

# Repair after the tree against the SDC read again with propagated clocks
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ELLSI_ROOT)/flow/post_cts.tcl
