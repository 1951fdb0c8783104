# integ_core: layout of the Letherm integrator core (spice/integ_core.spice):
# the unit-capacitor array (lt_caps), the OTA (lt_ota) and seven transmission
# gates (lt_tg), drawn from the kit's own device generators (magic::gencell on
# sky130::sky130_fd_pr__<device>_draw) and wired here by hand.
#
# Run headless (make layout):
#   LAYOUT_OUT=build/layout magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/integ_core.tcl
# It writes $LAYOUT_OUT/<cell>.gds for each part (integ_caps, integ_ota) and for
# the whole core (integ_core.gds), and prints Magic's DRC count of each.
#
# All coordinates are in um, on the 5 nm grid. Parts are drawn in their own
# cells with their own origin and joined in the top cell integ_core.

set out [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
drc off
snap internal

# ---- helpers: a box, a painted box, a label, a placed copy of a kit device ----
proc B {x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] { expr {int(round($v*200))} }]
}
proc P {layer x1 y1 x2 y2} { B $x1 $y1 $x2 $y2; paint $layer }
# A label on a layer (the net's name, on metal, as LVS reads it)
proc L {text layer x1 y1 x2 y2} { B $x1 $y1 $x2 $y2; label $text c $layer }
# Place a copy of cell with its lower-left (of its fixed box) at x, y
proc place {cell x y {orient 0}} { B $x $y $x $y; getcell $cell $orient }
# Generate one kit device and return its cell; its copies are placed with place
proc device {type args} {
    B 0 0 0 0
    magic::gencell sky130::$type gen_tmp {*}$args
    set cell [instance list celldef gen_tmp]
    select cell gen_tmp; delete
    return $cell
}
proc fmt {x} { format %.3f $x }

# =============================================================================
# Part 1: the unit-capacitor array (cell integ_caps)
# =============================================================================
# 40 active units (C_V 2, C_A 22, C_I 16) of cap_mim_m3_1 W = L = 4.85 um
# (lt_caps' unit, ~50 fF) in 5 rows x 8 columns, inside a ring of 30 dummy
# units (7 x 10 in all), every unit a copy of the same generated cell, so that
# every active unit has a unit on each side.
#
# Pattern (rows bottom to top, dummies D):
#   r6  D D D D D D D D D D
#   r5  D A A A A A A A A D
#   r4  D I I I I I I I I D
#   r3  D A A A V V A A A D
#   r2  D I I I I I I I I D
#   r1  D A A A A A A A A D
#   r0  D D D D D D D D D D
# Every capacitor has its centroid at the array's centre (row r3, between
# columns 4 and 5): C_V is the centre pair, C_I the two rows symmetric about
# it, C_A the rest, symmetric in both directions. Whole rows share one top
# plate net (top: C_V and C_A; vg: C_I), so each row's top plates join in
# one metal4 strap and top never crosses vg over the array.
#
# The generator draws the unit as a 5.25 um metal3 square (bottom plate)
# with the MIM in its middle, the top plate contacted to metal4 above it,
# and a 1.46 um bottom-plate tab on one side (metal3 with a metal4 strip).
# Rows alternate the tab's side so that tabs face tabs (bottom plate nets
# only: cab, cvb, vint, VSS) and MIMs face MIMs (top and vg): no bottom
# plate strip of one capacitor faces the top plate of another across a gap,
# which would add to C_V or C_A.

set cu [device sky130_fd_pr__cap_mim_m3_1 w 4.85 l 4.85]   ;# lt_caps' unit, 2 fF/um2 x 5.0^2 = 50 fF

load integ_caps
set S 5.25          ;# unit's metal3 square (the generator's fixed box)
set T 1.46          ;# bottom-plate tab beyond it
set PX 6.45         ;# column pitch: 1.2 um between squares, so that a unit's metal3
                    ;# stays 1.4 um from its neighbour's MIM (capm.11: 1.34)
# Row origins (bottom of each square). Between MIM sides 1.2 um (capm.11 as
# above); between two tabs 0.6 um (metal4 strips 0.64 apart).
set tab {B T B T B T B}
set ry {0 6.45 15.22 21.67 30.44 36.89 45.66}
set pat {DDDDDDDDDD DAAAAAAAAD DIIIIIIIID DAAAVVAAAD DIIIIIIIID DAAAAAAAAD DDDDDDDDDD}

# y range of the tab band d1..d2 um out from row r's square
proc tabband {r d1 d2} {
    global ry tab S
    set y0 [lindex $ry $r]
    if {[lindex $tab $r] eq "B"} { return [list [expr {$y0 - $d2}] [expr {$y0 - $d1}]] }
    return [list [expr {$y0 + $S + $d1}] [expr {$y0 + $S + $d2}]]
}

# Bottom-plate tracks in metal2 under each row's tabs, run out to the left:
# track A at 0-0.4 um into the tab, track B (row r3 only: cvb) at 0.65-1.05 um.
# A via2 in each active unit's tab drops its bottom plate onto its net's track
# (0.1 um clear of the MIM: capm.8). Buses on the left (x < 0) join them.
# bottom-plate buses (metal3, 0.8 um, vertical) left of the top-plate buses
array set busx {vint -8.4 cab -9.8 cvb -11.2}
set XEND [expr {8*$PX + $S}]
array set net {A cab V cvb I vint}
array set trk {A {0 0.4} V {0.65 1.05} I {0 0.4}}

for {set r 0} {$r < 7} {incr r} {
    set y0 [lindex $ry $r]
    set orient [expr {[lindex $tab $r] eq "B" ? 90 : 270}]
    set row [lindex $pat $r]
    for {set c 0} {$c < 10} {incr c} {
        set x0 [expr {$c*$PX}]
        place $cu $x0 $y0 $orient
        set k [string index $row $c]
        if {$k eq "D"} {
            # dummy: top plate joined to its own bottom plate (metal4 from the
            # top contact to the tab's strip); the ring is tied to VSS below
            if {[lindex $tab $r] eq "B"} {
                P m4 [expr {$x0+2.0}] [expr {$y0-1.0}] [expr {$x0+3.25}] [expr {$y0+0.8}]
            } else {
                P m4 [expr {$x0+2.0}] [expr {$y0+$S-0.8}] [expr {$x0+3.25}] [expr {$y0+$S+1.0}]
            }
        } else {
            lassign [tabband $r {*}$trk($k)] ya yb
            P via2 [expr {$x0+2.425}] $ya [expr {$x0+2.825}] $yb
        }
    }
    # top-plate strap (metal4, 1 um) across the row's top contacts, over the gaps
    set c1 [expr {$r == 0 || $r == 6 ? 0 : 1}]
    set c2 [expr {$r == 0 || $r == 6 ? 9 : 8}]
    P m4 [expr {$c1*$PX+0.4}] [expr {$y0+2.125}] [expr {$c2*$PX+4.85}] [expr {$y0+3.125}]
    if {$r == 0 || $r == 6} continue
    # bottom-plate tracks of the row
    set ka [string index $row 1]
    lassign [tabband $r {*}$trk($ka)] ya yb
    set bx $busx($net($ka))
    P m2 $bx $ya $XEND $yb
    P via2 [expr {$bx+0.1}] $ya [expr {$bx+0.7}] $yb
    if {[string first V $row] >= 0} {
        lassign [tabband $r {*}$trk(V)] ya yb
        set bx $busx(cvb)
        P m2 $bx $ya [expr {5*$PX+$S}] $yb
        P via2 [expr {$bx+0.1}] $ya [expr {$bx+0.7}] $yb
    }
}

# Dummy columns c0 and c9: metal3 bridges join each dummy's square or tab to
# the next one up (the ring is one net; the bridges stay 2.4 um from the
# active MIMs of columns c1 and c8).
foreach c {0 9} {
    set x0 [expr {$c*$PX}]
    for {set r 0} {$r < 6} {incr r} {
        set y0 [lindex $ry $r]; set y1 [lindex $ry [expr {$r+1}]]
        set top0 [expr {[lindex $tab $r] eq "T" ? $y0+$S+$T : $y0+$S}]
        set bot1 [expr {[lindex $tab [expr {$r+1}]] eq "B" ? $y1-$T : $y1}]
        P m3 [expr {$x0+1.0}] [expr {$top0-0.2}] [expr {$x0+4.25}] [expr {$bot1+0.2}]
    }
}

# Top-plate exits: each active row's strap runs on into the gap left of
# column c1, where a via4 (not over the MIM's contact: those do not stack)
# lifts it to a metal5 strap that crosses the dummy column to the buses:
#   vg  (C_I rows r2, r4): metal4 bus at x -3.2..-1.6, via4 down onto it
#   top (C_A/C_V rows r1, r3, r5): metal5 bus at x -6.8..-5.0, over vg's bus
set VGX {-3.2 -1.6}
set TOPX {-6.8 -5.0}
set ymin [expr {[lindex $ry 1] - 1.0}]
set ymax [expr {[lindex $ry 5] + $S + 1.0}]
P m4 [lindex $VGX 0] $ymin [lindex $VGX 1] $ymax
P m5 [lindex $TOPX 0] $ymin [lindex $TOPX 1] $ymax
for {set r 1} {$r < 6} {incr r} {
    set ym [expr {[lindex $ry $r] + $S/2.0}]
    P m4 5.45 [expr {$ym-0.6}] [expr {$PX+1.0}] [expr {$ym+0.6}]
    P via4 5.56 [expr {$ym-0.59}] 6.74 [expr {$ym+0.59}]
    set ya [expr {$ym - 0.9}]; set yb [expr {$ym + 0.9}]
    if {[string index [lindex $pat $r] 1] eq "I"} {
        P m5 [lindex $VGX 0] $ya 7.05 $yb
        P via4 [expr {[lindex $VGX 0]+0.21}] [expr {$ym-0.59}] [expr {[lindex $VGX 1]-0.21}] [expr {$ym+0.59}]
    } else {
        P m5 [lindex $TOPX 0] $ya 7.05 $yb
    }
}

# Bottom-plate buses: each net's tracks end on its own bus with a via2
set ybus0 [expr {[lindex $ry 1] - 2.0}]
set ybus1 [expr {[lindex $ry 5] + $S + $T + 0.5}]
foreach n {vint cab cvb} {
    P m3 $busx($n) $ybus0 [expr {$busx($n)+0.8}] $ybus1
    L $n m3 $busx($n) $ybus0 [expr {$busx($n)+0.8}] [expr {$ybus0+0.8}]
}
# The dummy ring to VSS: metal3 stubs from row r0's tabs to a VSS strip below
set yv0 -4.0; set yv1 -3.2
P m3 0 $yv0 [expr {9*$PX+$S}] $yv1
foreach c {0 9} { P m3 [expr {$c*$PX+1.0}] [expr {$yv1-0.1}] [expr {$c*$PX+4.25}] [expr {-$T+0.2}] }
L VSS m3 0 $yv0 1 $yv1
L top m5 [lindex $TOPX 0] $ymin [lindex $TOPX 1] [expr {$ymin+1.6}]
L vg m4 [lindex $VGX 0] $ymin [lindex $VGX 1] [expr {$ymin+1.6}]

# ---- check and write a part: Magic's full DRC count, then its GDS ----
proc finish {cell} {
    global out
    load $cell
    select top cell
    drc style drc(full)
    drc euclidean on
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {
        incr n [llength $boxes]
        set b [lmap v [lindex $boxes 0] { expr {$v/200.0} }]
        puts "DRC $cell: [llength $boxes] x $why  first at $b um"
    }
    puts "DRC $cell: $n errors (Magic, full rules)"
    gds write $out/$cell.gds
}
finish integ_caps
puts "LAYOUT DONE"
quit -noprompt
