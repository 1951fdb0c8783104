# letherm_ctrl: constraints for the flow (ORFS) and for benches/logic_flow.py.
#
# Clock: CLK, 1 MHz (specification: a conversion takes 1024 cycles of the
# 1 MHz clock). Every flip-flop of letherm_ctrl runs on CLK's fall
# (architecture, "Timing"), so a register-to-register path has the whole
# period, and a port path half of it.
#
# Names only clk and all inputs/outputs, so that a new port is constrained as
# the others are.

current_design letherm_ctrl

set clk_period 1000.0 ;# ns
create_clock -name clk -period $clk_period [get_ports clk]

# Clock uncertainty: the MCU's clock jitter and the skew between its clock
# tree and this block's, 0.2 ns for setup; 0.05 ns for hold (same edge, so
# jitter cancels and skew is what is left).
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# CLK at the block's pin is a digital clock from the MCU's clock tree (or a
# Schmitt buffer at the pad, as lt_phases has), not the pad's 20 ns edge: the
# kit's Liberty tables end at 1.5 ns. 0.5 ns is a sky130hd clkbuf's output
# into a few tens of fF of wire.
set_input_transition 0.5 [get_ports clk]

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

# Inputs change on CLK's rise: bs from lt_comp, which decides at the rise
# (30 ns budget in the architecture) and holds its SR latch until the next
# rise; rst_n, test_conv, trim and the like from the MCU's registers, clocked
# on the rise. They are sampled on the fall, half a period later. The budget
# an integrator would expect: up to 20 % of the period spent outside
# (200 ns: driver, wire, the comparator's decision), none at least (a register
# next to the pin). Driven by a small sky130hd buffer.
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# Outputs change on CLK's fall and are captured on the next rise: cal and
# rst_int by lt_phases' latches, the counts, code and valid by the MCU's
# registers. Outside: 20 % of the period for wire and the capturing
# register's setup, 0 for hold. Load: 20 fF, a few hundred um of wire and
# one or two gates.
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.02 $outputs

# Derates of 5 %, early and late, on cell and net delays (OpenSTA's default
# for set_timing_derate without -cell_delay or -net_delay is both): late
# (1.05) lengthens the launching clock and the data for setup and the
# capturing clock for hold; early (0.95) shortens the capturing clock for
# setup and the launching clock and data for hold. Each check is then
# judged with its own paths 5 % against it, for on-chip variation that one
# corner's Liberty does not hold.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
