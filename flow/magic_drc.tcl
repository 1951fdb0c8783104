# Magic's full sky130A DRC deck (drc(full), euclidean) on letherm_ctrl's final
# GDS, read whole: the standard cells from the GDS itself, as the layout leaves
# the flow. Run by mk/flow.mk (make flow):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/magic_drc.tcl
# with LETHERM_GDS (the GDS) and LETHERM_RPT (the report it writes). The
# report holds one line "rule: <why> count <n>" per rule broken and a last
# line "total <n>"; benches/logic_flow.py reads it.
foreach v {LETHERM_GDS LETHERM_RPT} {
  if { ![info exists ::env($v)] || $::env($v) eq "" } {
    puts "magic_drc.tcl: $v is not set"
    quit -noprompt
  }
}
gds read $::env(LETHERM_GDS)
load letherm_ctrl
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
set f [open $::env(LETHERM_RPT) w]
puts $f "design letherm_ctrl style drc(full) gds $::env(LETHERM_GDS)"
foreach {why boxes} [drc listall why] {
  puts $f "rule: $why count [llength $boxes]"
}
puts $f "total [drc list count total]"
close $f
quit -noprompt
