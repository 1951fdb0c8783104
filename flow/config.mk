# letherm_ctrl on sky130hd through OpenROAD-flow-scripts (ORFS).
# Read by ORFS's own Makefile: make -C $FLOW_HOME DESIGN_CONFIG=<this file>
# (mk/flow.mk does that, with its work folders under build/flow). ORFS runs
# from $FLOW_HOME, so every path here is absolute, from this file's folder.

LETHERM_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
LETHERM_ROOT := $(abspath $(LETHERM_FLOW)/..)

export DESIGN_NAME     = letherm_ctrl
export DESIGN_NICKNAME = letherm_ctrl
export PLATFORM        = sky130hd

# Every synthesisable file of the logic, in one place: rtl/letherm_*.sv but
# the cosim wrapper (a Verilator shell for ngspice); testbenches are tb_*.
# The top is letherm_ctrl with its default parameters (N = 1024, WAIT = 64).
export VERILOG_FILES = $(sort $(filter-out %/letherm_cosim.sv,$(wildcard $(LETHERM_ROOT)/rtl/letherm_*.sv)))
export SDC_FILE      = $(LETHERM_FLOW)/constraint.sdc

# SystemVerilog (enums, int parameters, unique case) through Yosys's built-in
# read_slang: ORFS passes all files at once with --top letherm_ctrl.
export SYNTH_HDL_FRONTEND = slang

# Repair at both ends of the range, as sign-off judges them: setup at the slow
# corner, hold at the fast one. The corners' Liberty files are the kit's own,
# chosen in flow/corners.mk (the bench reads the same lists).
include $(LETHERM_FLOW)/corners.mk
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LETHERM_SLOW_LIB)
export FAST_LIB_FILES = $(LETHERM_FAST_LIB)
# Hold repaired to 100 ps past zero: the flow's slack is estimated before
# detailed routing, and the bench's final timing, on the routed RC, may differ
# by a few tens of ps (closing notes: within 25 ps on a small block).
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0

# Floorplan: a small block; 40% utilisation leaves room for the hold buffers
# and the clock tree, and for routing over the rails without congestion.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export CORE_MARGIN      = 2

# The closing notes' sky130hd trap: conb_1 (tie cells) beside some cells
# breaks npc.2; pad them before each legalisation.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The cells' layout in the final GDS: the kit's own GDS of sky130_fd_sc_hd, not
# the platform's copy. In the platform's copy, sky130_fd_sc_hd__clkdlybuf4s15_1
# (a hold buffer here) has two licon.8a errors under Magic's full deck; in the
# kit's, none (docs/failures.md). The platform's config sets GDS_FILES after
# this file is read, hence override.
override export GDS_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

# Equivalence and LEC need tools that this flow does not run.
export EQUIVALENCE_CHECK = 0
export REMOVE_CELLS_FOR_EQY = sky130_fd_sc_hd__tapvpwrvgnd*
