# Letherm logic flow: letherm_ctrl through OpenROAD-flow-scripts on sky130hd.
# Included by the project's Makefile (BUILD is set there).
#
# make flow   ORFS from synthesis to the final GDS (flow/config.mk,
#             flow/constraint.sdc), then the flow's KLayout DRC (make drc),
#             with every work folder under build/flow: results/, logs/,
#             reports/, objects/ (ORFS's WORK_HOME). Two threads (NUM_CORES).
#             The DRC deck is a run-time copy of the platform's
#             (build/flow/sky130hd_drc.lydrc) with threads(4) made threads(1):
#             KLayout's DRC runs on one thread here (kit notes). The deck is
#             otherwise as ORFS ships it: back-end rules and the off-grid
#             checks; its front-end section is off. Then Magic's full sky130A
#             deck on the final GDS (flow/magic_drc.tcl), front end included:
#             build/flow/reports/sky130hd/letherm_ctrl/base/6_magic_drc.rpt.
#             The final design is build/flow/results/sky130hd/letherm_ctrl/base/6_final.odb.
# The bench benches/logic_flow.py runs this target, then times the final
# design at each corner and prints the figures.
#
# The flow starts afresh each time (its folders are emptied first): ORFS's own
# make knows nothing of the RTL's or the SDC's dates beyond synthesis, and a
# stale final design must never be judged.

FLOW_DIR      := $(BUILD)/flow
FLOW_CONFIG   := $(abspath flow/config.mk)
FLOW_THREADS  ?= 2
FLOW_REPORTS  := $(FLOW_DIR)/reports/sky130hd/letherm_ctrl/base
FLOW_RESULTS  := $(FLOW_DIR)/results/sky130hd/letherm_ctrl/base
FLOW_DRC_SRC   = $(FLOW_HOME)/platforms/sky130hd/drc/sky130hd.lydrc
FLOW_DRC_DECK := $(FLOW_DIR)/sky130hd_drc.lydrc
ORFS_MAKE      = $(MAKE) --no-print-directory -C "$(FLOW_HOME)" DESIGN_CONFIG=$(FLOW_CONFIG) \
                 WORK_HOME=$(abspath $(FLOW_DIR)) NUM_CORES=$(FLOW_THREADS)

.PHONY: flow flow_check

flow_check:
	@[ -n "$(FLOW_HOME)" ] && [ -f "$(FLOW_HOME)/Makefile" ] || \
	  { echo "flow: FLOW_HOME ('$(FLOW_HOME)') holds no OpenROAD-flow-scripts Makefile"; exit 1; }
	@[ -n "$(PDK_ROOT)" ] && [ -d "$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || \
	  { echo "flow: PDK_ROOT ('$(PDK_ROOT)') holds no sky130A sky130_fd_sc_hd Liberty"; exit 1; }
	@for t in yosys openroad klayout magic; do command -v $$t >/dev/null || \
	  { echo "flow: $$t is not installed on this machine"; exit 1; }; done

flow: flow_check
	rm -rf $(FLOW_DIR)
	@mkdir -p $(FLOW_DIR)
	$(ORFS_MAKE) finish > $(FLOW_DIR)/flow.log 2>&1 || \
	  { tail -30 $(FLOW_DIR)/flow.log; echo "flow: ORFS stopped (log: $(FLOW_DIR)/flow.log, stage logs under $(FLOW_DIR)/logs)"; exit 1; }
	@sed 's/^threads(4)$$/threads(1)/' "$(FLOW_DRC_SRC)" > $(FLOW_DRC_DECK)
	@grep -q '^threads(1)$$' $(FLOW_DRC_DECK) && ! grep -q '^threads([^1]' $(FLOW_DRC_DECK) || \
	  { echo "flow: $(FLOW_DRC_SRC) has no line threads(4) to make threads(1): look at the deck"; exit 1; }
	$(ORFS_MAKE) KLAYOUT_DRC_FILE=$(abspath $(FLOW_DRC_DECK)) drc > $(FLOW_DIR)/drc.log 2>&1 || \
	  { tail -30 $(FLOW_DIR)/drc.log; echo "flow: ORFS's KLayout DRC stopped (log: $(FLOW_DIR)/drc.log)"; exit 1; }
	LETHERM_GDS=$(abspath $(FLOW_RESULTS)/6_final.gds) LETHERM_RPT=$(abspath $(FLOW_REPORTS)/6_magic_drc.rpt) \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc flow/magic_drc.tcl \
	  > $(FLOW_DIR)/magic_drc.log 2>&1 < /dev/null
	@grep -q '^total [0-9][0-9]*$$' $(FLOW_REPORTS)/6_magic_drc.rpt 2>/dev/null || \
	  { tail -20 $(FLOW_DIR)/magic_drc.log; echo "flow: Magic's DRC wrote no total (log: $(FLOW_DIR)/magic_drc.log)"; exit 1; }
