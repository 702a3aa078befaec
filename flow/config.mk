# ---------------------------------------------------------------------------
# config.mk : OpenROAD flow settings of the control logic
# ---------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT     := $(abspath $(FLOW_DIR)/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = pll_logic
export DESIGN_NICKNAME = pll_logic
export PLATFORM        = sky130hd

# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------

# The package must come first, and read_verilog can't read the RTL.
export VERILOG_FILES      = $(ROOT)/rtl/pll_regs_pkg.sv \
                            $(filter-out %/pll_regs_pkg.sv,$(sort $(wildcard $(ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang

# Without -noabc the adders are mapped as ripple chains. The stock adder map
# turns the modulator's small sums into full-adder cells, the slowest path at
# slow, so it is left out.
export SYNTH_ARGS             = -noabc
export ADDER_MAP_FILE         =
export ABC_CLOCK_PERIOD_IN_PS = 6131

# ABC maps the flattened design for its deepest path, which lies in the ref_clk
# logic, and recovers area on every shorter path, so the modulator's 16-bit
# accumulators came out as ripple chains of maj3 cells, 5 to 6 ns at slow. The
# adders of 10 bits or more are therefore kept as modules of their own, mapped
# as Kogge-Stone trees, whose deepest path ABC then keeps short.
export SYNTH_WRAPPED_OPERATORS = 1
export SYNTH_WRAPPED_ADDERS    = KOGGE_STONE
export OPENROAD_HIERARCHICAL   = 1

# ---------------------------------------------------------------------------
# Constraints and corners
# ---------------------------------------------------------------------------

# SDC_FILE is unset by the time post_cts.tcl runs, so it reads LOGIC_SDC.
export SDC_FILE  = $(FLOW_DIR)/pll_logic.sdc
export LOGIC_SDC = $(SDC_FILE)

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------------------
# Floorplan, placement, tree and routing
# ---------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export TNS_END_PERCENT   = 100
export HOLD_SLACK_MARGIN = 0.1

# The tree changes the port budgets, so timing is repaired after the SDC is
# read again (post_cts.tcl) and not by the flow's own step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

export OR_SEED = 1
