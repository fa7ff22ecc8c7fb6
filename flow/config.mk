export DESIGN_NAME = decimator
export PLATFORM = sky130hd

export VERILOG_FILES = $(DECIMATOR_ROOT)/rtl/decimator.sv
export SDC_FILE = $(DECIMATOR_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# full adders and majority gates take about 0.9 ns a carry at ss_n40C_1v60, three or four simple
# gates' worth, so they are kept out and the adders are left to abc. abc times against tt Liberty,
# about three times faster than ss_n40C_1v60, so its target is a tenth of the period.
export ADDER_MAP_FILE :=
export DONT_USE_CELLS += sky130_fd_sc_hd__fa_* sky130_fd_sc_hd__ha_* sky130_fd_sc_hd__maj3_*
export ABC_CLOCK_PERIOD_IN_PS = 400

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# slow and fast repair
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree, with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export DECIMATOR_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(DECIMATOR_ROOT)/flow/post_cts.tcl
