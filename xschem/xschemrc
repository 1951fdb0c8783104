# Letherm: the kit's xschem set-up, then this folder for the project's leaves.
# PDK names the kit under $PDK_ROOT; unset or empty, it is sky130A (the project's only kit), so
# that `make netlists` runs in a shell that sets PDK_ROOT alone.
if {![info exists env(PDK)] || $env(PDK) eq {}} { set env(PDK) sky130A }
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
