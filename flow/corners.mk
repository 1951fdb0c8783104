# The corners of letherm_ctrl's flow and bench: the kit's sky130_fd_sc_hd
# Liberty, at the ends of the specification's range (1.62 to 1.98 V,
# -40 to 85 C).
#   slow: ss, 1.60 V (the kit's nearest view at or below 1.62 V), -40 C
#   fast: ff, 1.95 V (the kit's nearest to 1.98 V; the 5 % early derate
#         covers the last 30 mV), -40 C
#   typical: tt, 1.80 V, 25 C (power)
# Why -40 C at both ends: on the first routed design (hold margin 0.05 ns),
# flow/report.tcl gave setup slack 294.105 ns with ss_n40C_1v60 against
# 294.639 ns with ss_100C_1v60, and hold slack 0.078 ns with ff_n40C_1v95
# against 0.089 ns with ff_100C_1v95: the cold views are the worse at both ends.
# Read by flow/config.mk (ORFS) and by benches/logic_flow.py, which parses
# these three lines; keep them as NAME := path.
LETHERM_SLOW_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
LETHERM_FAST_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
LETHERM_TYP_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
