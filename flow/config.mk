# navdet_seq on the stock ORFS flow (sky130hd)
FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
HD_LIB_DIR      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = navdet_seq
export DESIGN_NICKNAME = navdet_seq
export PLATFORM        = sky130hd

export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# The flow skips its own synthesis and places build/navdet_seq.v (make seq), the netlist that the
# logic benches and the transistor runs use.
export SYNTH_NETLIST_FILES = $(abspath $(FLOW_CONFIG_DIR)/../build/navdet_seq.v)

# Repair at both ends of the 1.62 to 1.98 V domain. At 1.6 V the cells are slower cold than hot
# (temperature inversion), so the slow corner is the -40 C view.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 30
