# kp_logic on sky130hd, ORFS design configuration

export DESIGN_NAME     = kp_logic
export DESIGN_NICKNAME = kp_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(addprefix $(KAIPRA_ROOT)/rtl/, \
    kp_logic.sv kp_deserialiser.sv kp_prbs_checker.sv kp_registers.sv kp_training.sv kp_clean_run.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE   = $(KAIPRA_ROOT)/flow/kp_logic.sdc
export KAIPRA_SDC = $(SDC_FILE)

# Timing corners bound 1.71 to 1.89 V and -40 to 105 C from outside
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ABC maps against the slow corner, where every path is timed hardest, and leaves out the cells with
# four series PMOS, which are over 0.9 ns each there.
override export LIB_FILES = $(SLOW_LIB_FILES)
export DONT_USE_CELLS += sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_* \
    sky130_fd_sc_hd__or3_* sky130_fd_sc_hd__or3b_* sky130_fd_sc_hd__nor4_* sky130_fd_sc_hd__nor4b_* \
    sky130_fd_sc_hd__nor4bb_* sky130_fd_sc_hd__a2111oi_* sky130_fd_sc_hd__a2111o_* \
    sky130_fd_sc_hd__xor3_* sky130_fd_sc_hd__xnor3_*

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.50

# The port buffers would otherwise be clkdlybuf4s15_1, which costs 0.5 ns on every bus input at the slow corner
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# repair margins
# Routed wires came out slower than the placement estimate by about 0.25 ns at the slow corner, so setup
# repair aims 0.2 ns past zero.
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.20
export TNS_END_PERCENT    = 100

# The host budgets are set against the built tree, so timing repair after it runs from post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KAIPRA_ROOT)/flow/post_cts.tcl

# The kit's ripple adder map is too slow at the slow corner, so ABC maps the adders
export ADDER_MAP_FILE :=

# The flow cannot read the period from our SDC, which sets it through a variable, so ABC gets it here
export ABC_CLOCK_PERIOD_IN_PS = 4000
