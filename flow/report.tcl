# letherm_ctrl's final design at one corner: OpenROAD reads the routed design
# (6_final.odb), that corner's Liberty alone, the committed SDC and the flow's
# extraction (6_final.spef, OpenRCX with the platform's rules), and reports.
# Run by benches/logic_flow.py, once a corner, with its output as the report
# that the bench parses:
#   openroad -no_init -exit flow/report.tcl
# Environment: LETHERM_CORNER (slow, fast or typical), LETHERM_LIB, LETHERM_ODB,
# LETHERM_SPEF, LETHERM_SDC, and LETHERM_WORK (a folder for its lists).
#   slow, fast: worst setup and hold slack (recovery and removal included)
#   typical:    power at 1 MHz, check_antennas, cell count and area

foreach v {LETHERM_CORNER LETHERM_LIB LETHERM_ODB LETHERM_SPEF LETHERM_SDC LETHERM_WORK} {
  if { ![info exists ::env($v)] || $::env($v) eq "" } {
    puts "report.tcl: $v is not set"
    exit 1
  }
}
foreach v {LETHERM_LIB LETHERM_ODB LETHERM_SPEF LETHERM_SDC} {
  if { ![file readable $::env($v)] } {
    puts "report.tcl: $v names no readable file: $::env($v)"
    exit 1
  }
}
set corner $::env(LETHERM_CORNER)

read_liberty $::env(LETHERM_LIB)
read_db $::env(LETHERM_ODB)
read_sdc $::env(LETHERM_SDC)
# The SDC sets these too; they are set again here so that the figures keep
# their 5 % whatever the SDC becomes. Late (1.05) on the launching clock and
# data for setup and on the capturing clock for hold; early (0.95) on the
# capturing clock for setup and on the launching clock and data for hold:
# each check has its own paths 5 % against it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]
read_spef $::env(LETHERM_SPEF)
# Drivers that the extraction left without parasitics: the flow leaves some
# outputs unconnected (the clock tree's dummy loads, a tie cell's unused
# side), or on a net that nothing reads (a half adder's unused SUM or COUT in
# letherm_cal's accumulator, which synthesis keeps with the cell's other
# output), which is harmless: OpenRCX writes no parasitics for a net with no
# load. A driver whose net has a load pin or a port would be timed without its
# wire, and the bench fails on it.
set unannotated_file [file join $::env(LETHERM_WORK) unannotated_$::env(LETHERM_CORNER).txt]
report_parasitic_annotation -report_unannotated > $unannotated_file
set f [open $unannotated_file]
set n_connected 0
foreach line [split [read $f] "\n"] {
  set p [string trim $line]
  if { $p eq "" || [string match "Found *" $p] } { continue }
  set net [[get_pins $p] net]
  if { $net eq "NULL" } { continue }
  set loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
  set ports [llength [get_ports -quiet -of_objects $net]]
  if { $loads + $ports > 0 } {
    puts "letherm unannotated connected driver: $p"
    incr n_connected
  }
}
close $f
puts "letherm unannotated_connected $n_connected"

puts "== corner $corner: $::env(LETHERM_LIB)"

if { $corner eq "slow" || $corner eq "fast" } {
  report_worst_slack -max -digits 3
  report_worst_slack -min -digits 3
  report_checks -path_delay max -group_path_count 3 -digits 3 -fields {slew cap fanout}
  report_checks -path_delay min -group_path_count 3 -digits 3 -fields {slew cap fanout}
  exit 0
}

if { $corner ne "typical" } {
  puts "report.tcl: unknown corner '$corner' (slow, fast or typical)"
  exit 1
}

# Power at 1 MHz, typical corner (tt, 1.80 V, 25 C), while converting.
# Activities are OpenSTA's propagation from the inputs (an estimate, not a
# simulation): bs, the modulator's bit, one transition a cycle (the first-order
# bitstream near mid-scale alternates, its most active case); rst_n held high
# (released); the test inputs (test*) low; every other input (the trim and the
# like) static at half duty. A port named here that is missing is an error.
set_power_activity -input -density 0.0
set_power_activity -input_ports [get_ports rst_n] -density 0.0 -duty 1.0
set test_ports [get_ports -quiet test*]
if { [llength $test_ports] } {
  set_power_activity -input_ports $test_ports -density 0.0 -duty 0.0
}
set_power_activity -input_ports [get_ports bs] -activity 1.0 -duty 0.5
report_power -digits 6

# Antennas on the routed design.
check_antennas -verbose

# Cells and area: logic cells (every instance but fill, well taps, end caps and
# decaps; antenna diodes count) and the die, the block's footprint.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set n_logic 0
set a_logic 0.0
set n_phys 0
set n_diode 0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set type [$m getType]
  set name [$m getName]
  set area [expr {double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
  if { [string match "CORE_SPACER" $type] || [string match "CORE_WELLTAP" $type]
       || [string match "ENDCAP*" $type] || [string match "*decap*" $name]
       || [string match "*__fill_*" $name] } {
    incr n_phys
  } else {
    incr n_logic
    set a_logic [expr {$a_logic + $area}]
    if { $type eq "CORE_ANTENNACELL" } { incr n_diode }
  }
}
set die [$block getDieArea]
set die_w [expr {double([$die dx]) / $dbu}]
set die_h [expr {double([$die dy]) / $dbu}]
puts "letherm cells logic $n_logic"
puts "letherm cells antenna_diodes $n_diode"
puts "letherm cells physical $n_phys"
puts [format "letherm area cells_um2 %.3f" $a_logic]
puts [format "letherm area die_um2 %.3f" [expr {$die_w * $die_h}]]
puts [format "letherm area die_w_um %.3f" $die_w]
puts [format "letherm area die_h_um %.3f" $die_h]
exit 0
