# vigiq_ctrl on the stock OpenROAD flow for sky130hd (flow/run.sh sets VIGIQ_ROOT)
export DESIGN_NAME     = vigiq_ctrl
export DESIGN_NICKNAME = vigiq_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(VIGIQ_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(VIGIQ_ROOT)/flow/constraint.sdc

# The platform's adder map builds the count arithmetic as ripple chains of full-adder cells, which
# missed setup by 1.1 ns at the slow corner after the clock tree, so ABC maps it.
export ADDER_MAP_FILE :=

# both Liberty corners in every repair
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55

# repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100
