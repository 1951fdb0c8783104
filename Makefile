# Letherm: netlists, the cosim library, benches at one corner, tests.
# make netlists     xschem leaves -> build/xschem/letherm_leaves.spice
# make sim B=dvbe C=tt   one bench at one corner through signoff (while designing)
# make test         pytest, the logic bench, the reset test, the drawn core's sign-off, then the whole signoff run (the README's test command)
# make flow         letherm_ctrl through OpenROAD-flow-scripts on sky130hd -> build/flow (mk/flow.mk; bench logic_flow)
SHELL := /bin/bash
BUILD := build
CONFIG := signoff/letherm.toml
CORE_CONFIG := signoff/integ_core.toml
C ?= tt
LEAVES := lt_bias lt_bjt lt_ota lt_tg lt_caps lt_comp lt_phases
XSCHEM := xschem --rcfile xschemrc -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
export HOME ?= /tmp
.PHONY: netlists sim test conversion pytest signoff crossings conv_samples model_corners clk_grid clean


netlists: $(BUILD)/xschem/letherm_leaves.spice

# The leaf sheet is netlisted hierarchically, so that each leaf's .subckt line
# carries its parameters (lt_tg's Wn, Wp, L). xschem exits non-zero for the
# sheet's own unconnected instance pins ("undriven node"), which are expected;
# any other error in its log fails the target. xschem exits 1 with no netlist
# where HOME has no .xschem: make it first.
$(BUILD)/xschem/letherm_leaves.spice: xschem/letherm_leaves.sch $(foreach l,$(LEAVES),xschem/$(l).sch xschem/$(l).sym)
	@mkdir -p $(@D) "$$HOME/.xschem"
	@rm -f $@
	cd xschem && $(XSCHEM) -n -s -o $(abspath $(@D)) --log $(abspath $(@D))/netlist.log letherm_leaves.sch || true
	@if grep -v 'undriven node' $(@D)/netlist.log | grep -i 'error'; then \
	  echo "netlists: xschem reported errors above (log: $(@D)/netlist.log)"; rm -f $@; exit 1; fi
	@for l in $(LEAVES); do grep -q "^\.subckt $$l " $@ || { echo "netlists: $$l missing from $@ (log: $(@D)/netlist.log)"; rm -f $@; exit 1; }; done

sim: netlists cosim
	@[ -n "$(B)" ] || { echo "sim: name a bench, e.g. make sim B=dvbe C=tt"; exit 2; }
	signoff sim $(CONFIG) $(B) --corner $(C)

# The sensor's main job at typical: a 64-cycle conversion of the whole front end on
# transistors with the logic in Verilator, against the model (bench conv64, corner tt).
conversion: netlists cosim
	signoff sim $(CONFIG) conv64 --corner tt

pytest: cosim
	python3 -m pytest -q tests

# Every check of the specification's rows; SIGNOFF OPEN (exit 0) where all that fails is pending.
signoff: netlists cosim
	signoff run $(CONFIG)

# The README's test command: the model's and the wrapper's tests, the logic bench, the logic's
# reset test in Icarus, the drawn core's own sign-off (drc, lvs, pex, integ_pm, its planted layout
# fault), then the whole front end.
test: netlists cosim
	python3 -m pytest -q tests
	$(MAKE) logic_tb
	$(MAKE) logic_reset
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

# The crossings of the specification's ranges (signoff/crossings.toml: ss at -40 C and 1.98 V,
# ff at 85 C and 1.62 V, ff with R and C high, ss with R and C low): each block's shortest bench
# once, nominal devices, outside CI; docs/review.md keeps what they gave. conv64 is there for
# lt_comp and the chain as a whole, which no shorter bench decides.
# clk_sweep runs there at its slowest clock (5 kOhm, 100 ns edges) only.
CROSSINGS := ss_cold_hv,ff_hot_lv,ff_rc_high,ss_rc_low
CROSS_BENCHES := dvbe startup integ_loop integ_settle vcms_loop vcms_kick conv64
crossings: netlists cosim
	signoff sim signoff/crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) --samples 0 --out $(BUILD)/crossings
	signoff sim signoff/crossings.toml clk_sweep --corner $(CROSSINGS) --at rclk=5k --at tedge=100n --out $(BUILD)/crossings_clk

# Rows over mismatch outside CI (signoff/sweeps.toml); docs/review.md keeps their figures.
conv_samples: netlists cosim
	signoff sim signoff/sweeps.toml conv64 --corner tt --out $(BUILD)/conv_samples
model_corners: netlists cosim
	signoff sim signoff/sweeps.toml model_cal --corner ss_cold,ff_hot --out $(BUILD)/model_corners
# The clock rows (clk_*) at the corners of the clock source's range, 0.5 and 5 kOhm by 10 and 100
# ns edges, every corner, at the nominal duty and frequency: CI runs them at 5 kOhm and 100 ns
# (signoff/letherm.toml, "Phase generator and the clock pin"; the duty's ends there too).
clk_grid: netlists
	signoff sim signoff/letherm.toml clk_sweep --corner tt,ss_cold,ff_hot --at rclk=500,5k --at tedge=10n,100n --at duty=0.5 --at freq=1meg --out $(BUILD)/clk_grid

clean:
	rm -rf $(BUILD)

# Block makefiles (the cosim library, the logic bench) add their own targets.
include $(sort $(wildcard mk/*.mk))
