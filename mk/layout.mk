# Letherm layout: the integrator core drawn in Magic from layout/integ_core.tcl.
# Included by the project's Makefile (BUILD is set there).
#
# make layout   build/layout/integ_core.gds (its cells integ_caps and integ_ota
#               are the array and the OTA), from the kit's device generators;
#               the log (build/layout/magic.log) has Magic's DRC count of each part.
#
# The GDS is built, never committed. signoff/letherm.toml and
# signoff/integ_core.toml read build/layout/integ_core.gds, so `make netlists`
# builds it too.

LAYOUT_DIR := $(BUILD)/layout
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: $(LAYOUT_DIR)/integ_core.gds
netlists: layout

# Magic runs the script headless and quits at its end; a script that stops on a
# Tcl error never prints LAYOUT DONE, and the target fails with the log's error.
$(LAYOUT_DIR)/integ_core.gds: layout/integ_core.tcl mk/layout.mk
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $@
	LAYOUT_OUT=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) layout/integ_core.tcl \
	  < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1 || true
	@grep '^DRC .*errors' $(LAYOUT_DIR)/magic.log || true
	@if ! grep -q '^LAYOUT DONE$$' $(LAYOUT_DIR)/magic.log || [ ! -f $@ ]; then \
	  grep -i -m5 'error' $(LAYOUT_DIR)/magic.log; \
	  echo "layout: Magic did not finish layout/integ_core.tcl (log: $(LAYOUT_DIR)/magic.log)"; rm -f $@; exit 1; fi
