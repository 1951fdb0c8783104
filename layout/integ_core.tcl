# integ_core: layout of the Letherm integrator core (spice/integ_core.spice):
# the unit-capacitor array (lt_caps), the OTA (lt_ota) and seven transmission
# gates (lt_tg), drawn from the kit's own device generators (magic::gencell on
# sky130::sky130_fd_pr__<device>_draw) and wired here by hand.
#
# Run headless (make layout):
#   LAYOUT_OUT=build/layout magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/integ_core.tcl
# It writes $LAYOUT_OUT/integ_core.gds, whose cells integ_caps and integ_ota
# are the first two parts, and prints Magic's DRC count of each part.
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
# A port's label: its index is its place in integ_core's .subckt line
set order {VDD VSS vbp vcm vcm_s vbe1 vbe2 vint t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb}
proc Lp {text layer x1 y1 x2 y2} {
    L $text $layer $x1 $y1 $x2 $y2
    port make [expr {[lsearch -exact $::order $text] + 1}]
}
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
# Place a kit device with the centre of its diffusion at x, y; orient "v"
# turns it upside down (gate contacts on top). With the gate contacted on one
# side only, the generator's origin lies dyoff below that centre.
proc at {cell x y {orient 0}} {
    set y0 [expr {$y - ($orient eq "v" ? -1 : 1)*$::dyoff($cell)}]
    B $x $y0 $x $y0
    getcell $cell $orient child 0 0 parent [expr {int(round($x*200))}] [expr {int(round($y0*200))}]
}
# x of source/drain strip k (0..nf) of a device of nf fingers of length l,
# from its centre: the generator's finger pitch is l + 0.29 um
proc fx {nf l k} { expr {($k - $nf/2.0)*($l + 0.29)} }
# metal1 stub (0.32 wide, enough for a via1; 0.23 between 0.15 um gates) at x from y1 to y2
proc stub {x y1 y2 {w 0.32}} { P m1 [expr {$x-$w/2}] [expr {min($y1,$y2)}] [expr {$x+$w/2}] [expr {max($y1,$y2)}] }
# vias centred at x, y, each with its own metal pads below and above (0.4 um,
# 0.32 for metal1, 0.5 for metal3's minimum area), which give the one-sided
# enclosures that the kit asks
proc v1 {x y} {
    P m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    P m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    P via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc v2 {x y} {
    P m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    P m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    P via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc v3 {x y} {
    P m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    P m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    P via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# a horizontal metal2 track 0.4 um high centred on y
proc trk {y x1 x2} { P m2 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}] }
# a vertical metal3 riser 0.5 um wide centred on x (as wide as a via2's pad)
proc riser {x y1 y2} { P m3 [expr {$x-0.25}] [expr {min($y1,$y2)}] [expr {$x+0.25}] [expr {max($y1,$y2)}] }
# a substrate (p+) or well (n+) tap column with its contacts up to metal1
# (m1 = 0: local interconnect only, for strips that run under metal1 combs)
proc tap {type x1 y1 x2 y2 {m1 1}} {
    P [expr {$type eq "p" ? "psd" : "nsd"}] $x1 $y1 $x2 $y2
    P [expr {$type eq "p" ? "psc" : "nsc"}] [expr {$x1+0.14}] [expr {$y1+0.14}] [expr {$x2-0.14}] [expr {$y2-0.14}]
    P li $x1 $y1 $x2 $y2
    if {!$m1} return
    P mcon [expr {$x1+0.165}] [expr {$y1+0.165}] [expr {$x2-0.165}] [expr {$y2-0.165}]
    P m1 $x1 $y1 $x2 $y2
}

# ---- check and write a part: Magic's full DRC count, then its GDS ----
proc finish {cell} {
    lappend ::parts $cell
}
# Magic's full DRC of each part, once the GDS is written: after loading the
# drc(full) style, and on a second write of the same cell, Magic leaves the
# poly resistor's RPM marker out of its GDS (R_z then extracts as a generic
# poly resistor). So the GDS is written once, whole; the parts are its cells.
proc drcparts {} {
    drc style drc(full)
    drc euclidean on
    foreach cell $::parts {
        load $cell
        select top cell
        drc check
        drc catchup
        set n 0
        foreach {why boxes} [drc listall why] {
            incr n [llength $boxes]
            set b [lmap v [lindex $boxes 0] { expr {$v/200.0} }]
            puts "DRC $cell: [llength $boxes] x $why  first at $b um"
            if {[info exists ::env(DRC_ALL)]} { foreach bb $boxes { puts "   at [lmap v $bb { expr {$v/200.0} }]" } }
        }
        puts "DRC $cell: $n errors (Magic, full rules)"
    }
}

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

# Bottom-plate tracks in metal2 under each row's tabs: track A at 0-0.4 um
# into the tab, track B (row r3 only: cvb) at 0.65-1.05 um. A via2 in each
# active unit's tab drops its bottom plate onto its net's track (0.1 um clear
# of the MIM: capm.8). C_A's and C_V's tracks run out to the right, to their
# buses and switches there; C_I's (vint) to the left, with the top-plate
# buses and their switches: so no top-plate line (top, vg) crosses a bus of
# C_V or C_A, which would add to C_V (100 fF) what it adds to C_A (1.1 pF).
# bottom-plate buses (metal3, 0.8 um, vertical): vint left of the top-plate
# buses, cab and cvb right of the array (1.5 um from the last MIM: capm.11)
array set busx {vint -8.4 cab 64.6 cvb 66.0}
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
    if {$bx < 0} { P m2 $bx $ya $XEND $yb } else { P m2 $PX $ya [expr {$bx+0.8}] $yb }
    P via2 [expr {$bx+0.1}] $ya [expr {$bx+0.7}] $yb
    if {[string first V $row] >= 0} {
        lassign [tabband $r {*}$trk(V)] ya yb
        set bx $busx(cvb)
        P m2 [expr {4*$PX}] $ya [expr {$bx+0.8}] $yb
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
# (cvb's only as long as row r3's track and v1's and v0's tracks need: the
# charge that C_V's bottom plate draws from vbe1 grows with its wiring)
array set busy [list vint [list $ybus0 $ybus1] cab [list $ybus0 $ybus1] cvb {23.5 30.7}]
foreach n {vint cab cvb} {
    lassign $busy($n) y0 y1
    P m3 $busx($n) $y0 [expr {$busx($n)+0.8}] $y1
    L $n m3 $busx($n) $y0 [expr {$busx($n)+0.8}] [expr {$y0+0.8}]
}
# The dummy ring to VSS: metal3 stubs from row r0's tabs to a VSS strip below
set yv0 -4.0; set yv1 -3.2
P m3 0 $yv0 [expr {9*$PX+$S}] $yv1
foreach c {0 9} { P m3 [expr {$c*$PX+1.0}] [expr {$yv1-0.1}] [expr {$c*$PX+4.25}] [expr {-$T+0.2}] }
L VSS m3 0 $yv0 1 $yv1
L top m5 [lindex $TOPX 0] $ymin [lindex $TOPX 1] [expr {$ymin+1.6}]
L vg m4 [lindex $VGX 0] $ymin [lindex $VGX 1] [expr {$ymin+1.6}]

finish integ_caps

# =============================================================================
# Part 2: the OTA (cell integ_ota), lt_ota
# =============================================================================
# Two-stage Miller OTA. Every device is split into unit blocks of the kit's
# generator (no guard ring of its own), placed in rows whose source/drain
# strips reach metal2 tracks between the rows through metal1 stubs ("combs"),
# and whose gate contacts (one side only) reach gate tracks on the other side.
# Each row ends in a dummy block, all of whose terminals are tied to the row's
# tap column (a shorted dummy: LVS drops it). From the bottom up:
#   NMOS row: mirror M3/M4 (D A B B A D, A = M3, B = M4), M6, the p+ taps;
#   R_z (vertical) and C_c to the right of M6: the Miller branch beside the
#     second stage, C_c's bottom plate on out;
#   input pair M1/M2: two rows, common centroid (A B A B A B over B A B A B A);
#   current sources M5 (tail) and M7 (second-stage load): four rows of the
#     W2 L2 unit of vbp, symmetric about the middle (M7 M5 M7 ... in each row).
# Metal2 tracks run along rows; metal3 risers join them up and down.

set upair [device sky130_fd_pr__pfet_01v8_lvt w 10 l 1 nf 2 guard 0 topc 0]  ;# 2 of M1's (M2's) 12 fingers of W = 10
set ucs   [device sky130_fd_pr__pfet_01v8 w 2 l 2 nf 2 guard 0 topc 0]       ;# 2 copies of lt_bias's W2 L2 unit
set umir  [device sky130_fd_pr__nfet_01v8 w 6 l 2 nf 1 guard 0 topc 0]       ;# 1 of M3's (M4's) 2 fingers of W = 6
set um6   [device sky130_fd_pr__nfet_01v8 w 8 l 1.5 nf 4 guard 0 topc 0]     ;# M6: W = 32 in 4 fingers
set urz   [device sky130_fd_pr__res_high_po_1p41 l 23]                       ;# R_z: 5.6 kOhm at a kit width
set ucc   [device sky130_fd_pr__cap_mim_m3_1 w 19.5 l 19.5]                  ;# C_c: 0.76 pF
foreach c [list $upair $ucs] { set dyoff($c) 0.18 }
foreach c [list $umir $um6] { set dyoff($c) 0.155 }
set dyoff($urz) 0

load integ_ota

# ---- NMOS row: mirror (diff y 1..7) and M6 (diff y -1..7) ----
# tracks above it: VSS; n1d (over the mirror) and out (over M6) on one level;
# n1 (mirror to R_z and M6) a track further up, clear of n1d: a coupling from
# n1 into the mirror's node comes back to n1 through M4, so it loads n1 twice
set yVSS 7.8; set yOUT 8.5; set yN1D 8.5; set yN1 9.9
set Ym 4.0
set role {D A B B A D}
for {set j 0} {$j < 6} {incr j} {
    set x [expr {2.0 + 3.2*$j}]                   ;# 3.2 pitch: 0.62 between diffusions
    at $umir $x $Ym
    set xd [expr {$x + [fx 1 2 0]}]; set xs [expr {$x + [fx 1 2 1]}]
    switch [lindex $role $j] {
        D { P m1 [expr {$x-1.3}] [expr {$Ym-3.45}] [expr {$x+1.3}] [expr {$Ym+3.05}] }
        A { stub $xd [expr {$Ym+2.9}] [expr {$yN1D+0.16}]; v1 $xd $yN1D
            stub $xs [expr {$Ym+2.9}] [expr {$yVSS+0.16}]; v1 $xs $yVSS
            P m1 [expr {$xd-0.115}] [expr {$Ym-3.39}] [expr {$xd+0.55}] [expr {$Ym-2.5}] ;# diode: drain to gate }
        B { stub $xd [expr {$Ym+2.9}] [expr {$yN1+0.16}]; v1 $xd $yN1
            stub $xs [expr {$Ym+2.9}] [expr {$yVSS+0.16}]; v1 $xs $yVSS }
    }
}
# the four mirror gates share one bar (n1d); the dummies keep their own
P m1 [expr {5.2-1.26}] [expr {$Ym-3.39}] [expr {14.8+0.98}] [expr {$Ym-3.16}]
# p+ tap columns left of the mirror, between mirror and M6, right of M6;
# the dummies' metal1 reaches the taps beside them
tap p -0.6 0.5 -0.1 8.1
tap p 19.9 -1.5 20.4 8.1
tap p 28.8 -1.5 29.3 8.1
P m1 -0.1 [expr {$Ym-1.0}] 0.7 [expr {$Ym+1.0}]
P m1 19.3 [expr {$Ym-1.0}] 19.9 [expr {$Ym+1.0}]
foreach x {-0.35 20.15 29.05} { v1 $x $yVSS }
# M6 (gate n1, drains out, sources VSS)
set X6 24.5; set Y6 3.0
at $um6 $X6 $Y6
for {set k 0} {$k <= 4} {incr k} {
    set x [expr {$X6 + [fx 4 1.5 $k]}]
    set y [expr {$k % 2 ? $yVSS : $yOUT}]
    stub $x [expr {$Y6+3.9}] [expr {$y+0.16}]; v1 $x $y
}
P m1 [expr {$X6-3.415}] [expr {$Y6-4.39}] [expr {$X6+3.415}] [expr {$Y6-4.16}]
# n1 reaches M6's gate bar from below through a riser at M6's centre
P m1 [expr {$X6-0.16}] -2.1 [expr {$X6+0.16}] -1.16
v1 $X6 -1.8; v2 $X6 -1.8
riser $X6 -2.0 [expr {$yN1+0.2}]; v2 $X6 $yN1
trk $yVSS -0.6 29.3
trk $yOUT 20.5 36.6
trk $yN1 6.9 34.2
trk $yN1D 2.75 14.0

# ---- R_z (vertical, right of M6) and C_c (right of R_z) ----
set XR 33.9; set YR 22.8
at $urz $XR $YR
v1 $XR $yN1                                          ;# bottom end: n1
v1 $XR 35.3; v2 $XR 35.3; v3 $XR 35.3                ;# top end: nz, up to metal4
place $ucc 36.4 10.0                                 ;# C_c: bottom plate (metal3) x 36.4.., top (metal4) inside
P m4 33.5 34.9 38.4 35.7
P m4 37.6 24.9 38.4 35.7                             ;# nz to C_c's top plate

# ---- input pair: two rows, 8 blocks each (ends are dummies) ----
# row 1 (y 13..23, gates below), row 2 (y 28..38, turned over, gates above).
# Each row has its own source/drain tracks, tail between n1d and n1 (mirrored
# about the n+ tap strip between the rows), so that no comb crosses the other
# row's and n1 runs beside n1d nowhere. The gate tracks of inn (vg) and inp
# (vcm) keep a track's gap between them.
set Y1 18.0; set Y2 33.0
array set gy {1,A 11.9 1,B 10.9 2,A 38.9 2,B 39.9}   ;# gate tracks: A = M1 (inn), B = M2 (inp)
array set sd {1,A 23.8 1,tail 24.5 1,B 25.2 2,B 25.9 2,tail 26.6 2,A 27.3}  ;# A drains n1d, B drains n1
set rows {{1 18.0 0 {D A B A B A B D}} {2 33.0 v {D B A B A B A D}}}
foreach row $rows {
    lassign $row r Y o roles
    set s [expr {$o eq "v" ? -1 : 1}]             ;# +1: strips go up from the row
    for {set j 0} {$j < 8} {incr j} {
        set x [expr {3.0 + 3.6*$j}]               ;# 3.6 pitch: 0.73 between diffusions
        at $upair $x $Y $o
        set k [lindex $roles $j]
        set ye [expr {$Y + $s*4.9}]               ;# strip end toward the tracks
        set yg [expr {$Y - $s*5.32}]              ;# gate contacts
        if {$k eq "D"} {
            P m1 [expr {$x-1.45}] [expr {min($yg,$ye) - 0.2}] [expr {$x+1.45}] [expr {max($yg,$ye) + 0.2}]
            continue
        }
        foreach dx {-1.29 1.29} { stub [expr {$x+$dx}] $ye [expr {$sd($r,$k) + $s*0.16}]; v1 [expr {$x+$dx}] $sd($r,$k) }
        stub $x $ye [expr {$sd($r,tail) + $s*0.16}]; v1 $x $sd($r,tail)
        P m1 [expr {$x-1.125}] [expr {$yg-0.115}] [expr {$x+1.125}] [expr {$yg+0.115}]
        stub $x $yg [expr {$gy($r,$k) - $s*0.16}]; v1 $x $gy($r,$k)
    }
}
# dummies to the n+ tap columns
foreach {x1 x2} {1.1 1.6  28.6 30.1} {
    P m1 $x1 [expr {$Y1-1.0}] $x2 [expr {$Y1+1.0}]
    P m1 $x1 [expr {$Y2-1.0}] $x2 [expr {$Y2+1.0}]
}
tap n 0.6 12.6 1.1 38.4
tap n 30.1 12.6 30.6 38.4
tap n 0.6 25.325 30.6 25.775 0
foreach y {11.9 38.9} { trk $y -15.2 27.0 }
foreach y {10.9 39.9} { trk $y -3.5 27.0 }
foreach y {24.5 26.6} { trk $y -1.7 26.1 }
foreach y {23.8 27.3} { trk $y 2.75 26.1 }
foreach y {25.2 25.9} { trk $y 5.1 32.2 }
# risers to the mirror's tracks: n1d over the pair's left dummies, n1 right of the pair
riser 3.0 $yN1D 27.3;  foreach y [list $yN1D 23.8 27.3] { v2 3.0 $y }
riser 32.0 $yN1 25.9;  foreach y [list $yN1 25.2 25.9] { v2 32.0 $y }

# ---- current sources: rows A (y 42.6), B (47.6, turned), C (51.2), D (56.2, turned) ----
# A, D: 9 blocks (7 5 7 5 7 5 7 between dummies); B, C: 8 (7 5 7 7 5 7);
# A and B share their source/drain tracks (tail, VDD, out: VDD between the
# tail and the output), as do C and D; B and C share a gate track (vbp)
array set cst {A,tail 44.4 A,VDD 45.1 A,out 45.8 C,tail 53.0 C,VDD 53.7 C,out 54.4}
set csrows {
    {42.6 0 -6.8 {D 7 5 7 5 7 5 7 D} A 40.8}
    {47.6 v -4.0 {D 7 5 7 7 5 7 D} A 49.4}
    {51.2 0 -4.0 {D 7 5 7 7 5 7 D} C 49.4}
    {56.2 v -6.8 {D 7 5 7 5 7 5 7 D} C 58.0}
}
foreach row $csrows {
    lassign $row Y o x0 roles tr yg
    set s [expr {$o eq "v" ? -1 : 1}]
    set n [llength $roles]
    for {set j 0} {$j < $n} {incr j} {
        set x [expr {$x0 + 5.6*$j}]               ;# 5.6 pitch: 0.73 between diffusions
        at $ucs $x $Y $o
        set k [lindex $roles $j]
        set ye [expr {$Y + $s*0.9}]
        set yp [expr {$Y - $s*1.32}]
        if {$k eq "D"} {
            set xa [expr {$j == 0 ? -9.6 : $x-2.5}]
            set xb [expr {$j == 0 ? $x+2.5 : 40.8}]
            P m1 $xa [expr {min($yp,$ye) - 0.2}] $xb [expr {max($yp,$ye) + 0.2}]
            continue
        }
        set yd $cst($tr,[expr {$k == 5 ? "tail" : "out"}])
        foreach dx {-2.29 2.29} { stub [expr {$x+$dx}] $ye [expr {$yd + $s*0.16}]; v1 [expr {$x+$dx}] $yd }
        stub $x $ye [expr {$cst($tr,VDD) + $s*0.16}]; v1 $x $cst($tr,VDD)
        P m1 [expr {$x-2.125}] [expr {$yp-0.115}] [expr {$x+2.125}] [expr {$yp+0.115}]
        stub $x $yp [expr {$yg - $s*0.16}]; v1 $x $yg
    }
}
tap n -10.1 40.6 -9.6 58.4
tap n 40.8 40.6 41.3 58.4
foreach y {40.8 49.4 58.0} { trk $y -4.2 38.6 }
foreach y {45.1 53.7} { trk $y -10.1 41.3; v1 -9.85 $y; v1 41.05 $y }
foreach y {44.4 53.0} { trk $y -1.8 38.6 }
foreach y {45.8 54.4} { trk $y -9.0 36.6 }
# n+ tap strips (local interconnect under the combs) between rows A/B and C/D,
# so that no p+ diffusion lies 15 um from a tap (LU.3)
tap n -10.1 44.9 41.3 45.35 0
tap n -10.1 53.5 41.3 53.95 0
P nwell 0.2 12.3 31.0 40.6
P nwell -10.5 40.3 41.7 58.8

# ---- risers: tail, inp, vbp, inn on the left; out on the right; VDD rails ----
riser -1.5 24.5 53.0;  foreach y {24.5 26.6 44.4 53.0} { v2 -1.5 $y }
riser -3.1 10.9 39.9;  foreach y {10.9 39.9} { v2 -3.1 $y }
riser -3.9 40.8 58.0;  foreach y {40.8 49.4 58.0} { v2 -3.9 $y }
riser -14.8 11.7 39.1; foreach y {11.9 38.9} { v2 -14.8 $y }
P m3 35.8 $yOUT 36.6 54.6; foreach y [list $yOUT 45.8 54.4] { v2 36.2 $y }
foreach x {0.85 30.35} {
    riser $x 12.8 53.9
    foreach y {13.2 38.0} { v1 $x $y; v2 $x $y }
    foreach y {45.1 53.7} { v2 $x $y }
}
L VDD m3 0.65 20.0 1.05 21.0
L VSS m2 -0.6 7.6 0.4 8.0
L inp m3 -3.3 20.0 -2.9 21.0
L inn m3 -15.0 20.0 -14.6 21.0
L out m3 35.8 30.0 36.6 31.0
L vbp m3 -4.1 52.0 -3.7 53.0
finish integ_ota

# =============================================================================
# Part 3: the switches and the joining (top cell integ_core)
# =============================================================================
# The array sits at the origin; the OTA below it (its origin at 12, -66).
# The seven transmission gates stand in two columns, one slot each: left of
# the array, with the top-plate buses, t1 t2 rs (top, vg, vint); right of it,
# with the buses of C_V and C_A, v1 v0 a1 a2. In a slot the PMOS (in an n-well
# strip shared by its column) stands on the outer side, the lvt NMOS on the
# inner; both gates reach their enable tracks below the devices, and each
# enable pair (en, enb) runs side by side from the layout's edge, where its
# ports are, to its gate. Above the devices, track a (the switch's side on the
# array) runs inward to its bus, track b outward to its port (or to a bus or
# the substrate taps). Between the array and the switches only the buses run;
# the enable lines stay in the switch columns, away from top and vg.

load integ_core
getcell integ_caps child 0 0 parent 0 0
getcell integ_ota child 0 0 parent [expr {12*200}] [expr {-66*200}]
set OX 12.0; set OY -66.0

# each switch: name, column (-1 left, 1 right), a net, b net, NMOS Wn and
# fingers, PMOS Wp, L (lt_tg's sizes in spice/integ_core.spice)
set tgs {
    {t1 -1 top vcm_s 2  1 2    0.15}
    {t2 -1 top vg    2  1 2    0.15}
    {rs -1 vg  vint  1  1 1    0.15}
    {a1  1 cab vbe1  12 4 0.42 0.35}
    {a2  1 cab vbe2  12 4 0.42 0.35}
    {v1  1 cvb vbe1  2  1 0.42 0.35}
    {v0  1 cvb VSS   1  1 0.42 0.15}
}
# where a track ends: a bus (x, and the metal level of the bus), an edge
# (port), or the column's p+ taps (VSS)
array set dest {top {-5.9 5} vg {-2.4 4} vint {-8.0 3} cab {65.0 3} cvb {66.4 3}}
array set edge {-1 -40.0 1 85.0}
array set XPc {-1 -33.0 1 78.0}                   ;# PMOS centres
array set XNc {-1 -27.0 1 72.0}                   ;# NMOS centres
array set XT  {-1 -24.55 1 69.55}                 ;# p+ tap columns (VSS)
array set ytop {-1 48.0 1 46.0}                   ;# slots from here down: the right column's
                                                  ;# track a clears row r3's cvb track
array set tgcell {}
foreach tg $tgs {
    lassign $tg n side na nb wn nf wp l
    set wf [expr {$wn/double($nf)}]
    set key n,$wf,$nf,$l
    if {![info exists tgcell($key)]} {
        set tgcell($key) [device sky130_fd_pr__nfet_01v8_lvt w $wf l $l nf $nf guard 0 topc 0]
        set dyoff($tgcell($key)) 0.155
    }
    set cn $tgcell($key)
    set key p,$wp,$l
    if {![info exists tgcell($key)]} {
        set tgcell($key) [device sky130_fd_pr__pfet_01v8 w $wp l $l nf 1 guard 0 topc 0]
        set dyoff($tgcell($key)) 0.18
    }
    set cp $tgcell($key)
    load integ_core
    set XP $XPc($side); set XN $XNc($side); set XE $edge($side)
    set h [expr {max($wf,$wp)}]
    set y0 [expr {$ytop($side) - 4.2 - $h}]       ;# slot: 4.2 um of tracks and gaps plus the devices
    set ytop($side) $y0
    set yb [expr {$y0 + 2.2}]                     ;# bottom of both diffusions
    set yen [expr {$y0 + 0.5}]; set yenb [expr {$y0 + 1.2}]
    set ya [expr {$yb + $h + 0.6}]; set ybt [expr {$ya + 0.7}]
    set sw [expr {$l < 0.3 ? 0.23 : 0.32}]        ;# narrower combs between 0.15 um gates
    at $cp $XP [expr {$yb + $wp/2.0}]
    at $cn $XN [expr {$yb + $wf/2.0}]
    # PMOS: inner strip to a, outer to b; gate to enb. NMOS: even strips to a,
    # odd to b; gate (a bar across the fingers) to en
    set s0 [expr {$XP + [fx 1 $l 0]}]; set s1 [expr {$XP + [fx 1 $l 1]}]
    set xa [list [expr {$side < 0 ? $s1 : $s0}]]
    set xb [list [expr {$side < 0 ? $s0 : $s1}]]
    foreach x $xa { stub $x [expr {$yb + $wp - 0.1}] [expr {$ya + 0.16}] $sw; v1 $x $ya }
    foreach x $xb { stub $x [expr {$yb + $wp - 0.1}] [expr {$ybt + 0.16}] $sw; v1 $x $ybt }
    stub $XP [expr {$yb - 0.32}] [expr {$yenb - 0.16}] $sw; v1 $XP $yenb
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$XN + [fx $nf $l $k]}]
        set t [expr {$k % 2 ? $ybt : $ya}]
        stub $x [expr {$yb + $wf - 0.1}] [expr {$t + 0.16}] $sw; v1 $x $t
        lappend [expr {$k % 2 ? "xb" : "xa"}] $x
    }
    set gw [expr {$nf == 1 ? 0.16 : ($nf/2.0 - 0.5)*($l + 0.29) + $l/2 - 0.02}]
    P m1 [expr {$XN - $gw}] [expr {$yb - 0.39}] [expr {$XN + $gw}] [expr {$yb - 0.16}]
    stub $XN [expr {$yb - 0.275}] [expr {$yen - 0.16}] $sw; v1 $XN $yen
    # enable pair from the edge
    trk $yen [expr {min($XE,$XN) - 0.2}] [expr {max($XE,$XN) + 0.2}]
    trk $yenb [expr {min($XE,$XP) - 0.2}] [expr {max($XE,$XP) + 0.2}]
    set xl [expr {$side < 0 ? $XE : $XE - 0.6}]
    Lp $n m2 $xl [expr {$yen-0.2}] [expr {$xl+0.6}] [expr {$yen+0.2}]
    Lp ${n}b m2 $xl [expr {$yenb-0.2}] [expr {$xl+0.6}] [expr {$yenb+0.2}]
    # tracks a and b, each to its end: a bus (with its vias), the taps, or the edge
    foreach {tn y xs} [list $na $ya $xa $nb $ybt $xb] {
        if {[info exists dest($tn)]} { lassign $dest($tn) xe lv } elseif {$tn eq "VSS"} { set xe $XT($side); set lv 1 } else { set xe $XE; set lv 0 }
        set all [concat $xs $xe]
        trk $y [expr {[tcl::mathfunc::min {*}$all] - 0.2}] [expr {[tcl::mathfunc::max {*}$all] + 0.2}]
        if {$lv == 1} { v1 $xe $y }
        if {$lv >= 3} { v2 $xe $y }
        if {$lv >= 4} { v3 $xe $y }
        if {$lv == 5} { P m4 [expr {$xe-0.59}] [expr {$y-0.59}] [expr {$xe+0.59}] [expr {$y+0.59}]; P via4 [expr {$xe-0.59}] [expr {$y-0.59}] [expr {$xe+0.59}] [expr {$y+0.59}] }
    }
    # left column: a VSS track shields this slot's top and vg tracks from the
    # enables of the slot above (1.2 um up), which would kick vg at each edge
    if {$side < 0 && $n ne "t1"} {
        trk [expr {$ybt + 0.6}] $XE [expr {$XT($side) + 0.2}]; v1 $XT($side) [expr {$ybt + 0.6}]
    }
    set yb_($n) $ybt
}
puts "switch columns down to y [fmt $ytop(-1)] (left), [fmt $ytop(1)] (right)"
# n-well strips with their n+ taps (VDD), p+ taps of the NMOS (VSS)
P nwell -35.4 -16.4 -31.9 47.8
tap n -35.0 -16.2 -34.5 47.6
tap p -24.8 -14.2 -24.3 47.6
P nwell 76.6 -16.4 80.4 45.8
tap n 79.5 -16.2 80.0 45.6
tap p 69.3 -3.8 69.8 45.6
# the top bus (metal5) reaches t1's track, the cab bus (metal3) a1's
P m5 -6.8 43.0 -5.0 47.6
P m3 64.6 43.0 65.4 45.0
# vbe1 feeds a1 and v1: their b tracks join at the right edge
riser 84.6 $yb_(a1) $yb_(v1); v2 84.6 $yb_(a1); v2 84.6 $yb_(v1)

# ---- joining: vg to the OTA's - input, vint to its output, supplies ----
# vg: the OTA's inn riser (x -2.8) runs up under the vg bus and joins it
riser -2.8 [expr {$OY + 38.9}] 6.0; v3 -2.8 5.8
# vint: the vint bus runs down to the OTA's upper out track, extended left
P m3 -8.4 -11.9 -7.6 4.6
trk [expr {$OY + 54.4}] -8.4 [expr {$OX - 9.0 + 0.4}]; v2 -8.0 [expr {$OY + 54.4}]
# VSS: the array's dummy ring strip, the switches' p+ taps and the OTA's VSS
# track meet on a metal3 line at x 0.7
riser 0.7 [expr {$OY + 7.8}] -3.3; v2 0.7 [expr {$OY + 7.8}]
trk [expr {$OY + 7.8}] 0.45 [expr {$OX - 0.6}]
trk -14.0 -24.8 0.95; v1 -24.55 -14.0; v2 0.7 -14.0
# VDD: the switches' n+ taps to the OTA's current-source tap columns
trk -16.0 -35.0 2.4; v1 -34.75 -16.0; v1 [expr {$OX - 9.85}] -16.0
trk -16.0 [expr {$OX + 40.85}] 80.0; v1 79.75 -16.0; v1 [expr {$OX + 41.05}] -16.0
# VSS on the right: the array's dummy-ring strip runs on to the p+ taps
P m3 63.0 -4.0 69.8 -3.2; v1 69.55 -3.6; v2 69.55 -3.6

# ---- the other ports (the enables are labelled above) ----
foreach {name layer x1 y1 x2 y2} [list \
    VDD m3 [expr {$OX+0.6}] -45 [expr {$OX+1.1}] -44 \
    VSS m3 0.45 -30 0.95 -29 \
    vbp m3 [expr {$OX-4.15}] -12 [expr {$OX-3.65}] -11 \
    vcm m3 [expr {$OX-3.35}] -40 [expr {$OX-2.85}] -39 \
    vcm_s m2 -40.0 [expr {$yb_(t1)-0.2}] -39.4 [expr {$yb_(t1)+0.2}] \
    vbe1 m3 84.35 [expr {$yb_(v1)+2}] 84.85 [expr {$yb_(v1)+3}] \
    vbe2 m2 84.4 [expr {$yb_(a2)-0.2}] 85.0 [expr {$yb_(a2)+0.2}] \
    vint m3 -8.4 -6 -7.6 -5 ] {
    Lp $name $layer $x1 $y1 $x2 $y2
}
finish integ_core
load integ_core
select top cell
gds write $out/integ_core.gds
drcparts
puts "LAYOUT DONE"
quit -noprompt
