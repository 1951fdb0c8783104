v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lt_caps: unit-capacitor array, cap_mim_m3_1 W = L = 4.85 um (23.5 um2 drawn), Cu = 2 fF/um2 x (5.0 um)^2 = 50.0 fF
(57.9 fF at cap high, 42.8 fF at cap low). C_V = 2 Cu, C_A = 22 Cu (alpha = 11), C_I = 16 Cu; 40 active units, each
its own instance (its own mismatch draw: sigma(Cu)/Cu = 0.094 %), top plate (c0) on the *_t port (vg side),
bottom plate (c1) on *_b. The layout is a 5 x 8 common-centroid array of the 40 units with a ring of 30 dummy
units (7 x 10 in all), both plates of each dummy on VSS.} 0 -660 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -460 0 0 {name=p0 lab=cv_t}
C {devices/opin.sym} 0 -440 0 0 {name=p1 lab=cv_b}
C {devices/ipin.sym} 0 -420 0 0 {name=p2 lab=ca_t}
C {devices/opin.sym} 0 -400 0 0 {name=p3 lab=ca_b}
C {devices/ipin.sym} 0 -380 0 0 {name=p4 lab=ci_t}
C {devices/opin.sym} 0 -360 0 0 {name=p5 lab=ci_b}
C {devices/iopin.sym} 0 -340 0 0 {name=p6 lab=VSS}
T {C_V: 2 units} 100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=CV1
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l1 lab=cv_t}
C {devices/lab_pin.sym} 100 30 0 1 {name=l2 lab=cv_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 0 0 0 {name=CV2
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 lab=cv_t}
C {devices/lab_pin.sym} 220 30 0 1 {name=l4 lab=cv_b}
T {C_A: 22 units} 100 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 260 0 0 {name=CA1
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 100 230 0 1 {name=l5 lab=ca_t}
C {devices/lab_pin.sym} 100 290 0 1 {name=l6 lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 260 0 0 {name=CA2
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l7 lab=ca_t}
C {devices/lab_pin.sym} 220 290 0 1 {name=l8 lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 260 0 0 {name=CA3
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 1 {name=l9 lab=ca_t}
C {devices/lab_pin.sym} 340 290 0 1 {name=l10 lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 260 0 0 {name=CA4
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 460 230 0 1 {name=l11 lab=ca_t}
C {devices/lab_pin.sym} 460 290 0 1 {name=l12 lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 260 0 0 {name=CA5
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 580 230 0 1 {name=l13 lab=ca_t}
C {devices/lab_pin.sym} 580 290 0 1 {name=l14 lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 260 0 0 {name=CA6
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 700 230 0 1 {name=l15 lab=ca_t}
C {devices/lab_pin.sym} 700 290 0 1 {name=l16 lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 260 0 0 {name=CA7
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 1 {name=l17 lab=ca_t}
C {devices/lab_pin.sym} 820 290 0 1 {name=l18 lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 260 0 0 {name=CA8
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 940 230 0 1 {name=l19 lab=ca_t}
C {devices/lab_pin.sym} 940 290 0 1 {name=l20 lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 260 0 0 {name=CA9
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l21 lab=ca_t}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l22 lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 260 0 0 {name=CA10
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1180 230 0 1 {name=l23 lab=ca_t}
C {devices/lab_pin.sym} 1180 290 0 1 {name=l24 lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 260 0 0 {name=CA11
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l25 lab=ca_t}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l26 lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 260 0 0 {name=CA12
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l27 lab=ca_t}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l28 lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 400 0 0 {name=CA13
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 100 370 0 1 {name=l29 lab=ca_t}
C {devices/lab_pin.sym} 100 430 0 1 {name=l30 lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 400 0 0 {name=CA14
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l31 lab=ca_t}
C {devices/lab_pin.sym} 220 430 0 1 {name=l32 lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 400 0 0 {name=CA15
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 340 370 0 1 {name=l33 lab=ca_t}
C {devices/lab_pin.sym} 340 430 0 1 {name=l34 lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 400 0 0 {name=CA16
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 460 370 0 1 {name=l35 lab=ca_t}
C {devices/lab_pin.sym} 460 430 0 1 {name=l36 lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 400 0 0 {name=CA17
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 580 370 0 1 {name=l37 lab=ca_t}
C {devices/lab_pin.sym} 580 430 0 1 {name=l38 lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=CA18
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 700 370 0 1 {name=l39 lab=ca_t}
C {devices/lab_pin.sym} 700 430 0 1 {name=l40 lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 400 0 0 {name=CA19
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l41 lab=ca_t}
C {devices/lab_pin.sym} 820 430 0 1 {name=l42 lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 400 0 0 {name=CA20
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 940 370 0 1 {name=l43 lab=ca_t}
C {devices/lab_pin.sym} 940 430 0 1 {name=l44 lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 400 0 0 {name=CA21
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l45 lab=ca_t}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l46 lab=ca_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 400 0 0 {name=CA22
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1180 370 0 1 {name=l47 lab=ca_t}
C {devices/lab_pin.sym} 1180 430 0 1 {name=l48 lab=ca_b}
T {C_I: 16 units} 100 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 660 0 0 {name=CI1
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 100 630 0 1 {name=l49 lab=ci_t}
C {devices/lab_pin.sym} 100 690 0 1 {name=l50 lab=ci_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 660 0 0 {name=CI2
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 1 {name=l51 lab=ci_t}
C {devices/lab_pin.sym} 220 690 0 1 {name=l52 lab=ci_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 660 0 0 {name=CI3
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 340 630 0 1 {name=l53 lab=ci_t}
C {devices/lab_pin.sym} 340 690 0 1 {name=l54 lab=ci_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 660 0 0 {name=CI4
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 460 630 0 1 {name=l55 lab=ci_t}
C {devices/lab_pin.sym} 460 690 0 1 {name=l56 lab=ci_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 660 0 0 {name=CI5
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 580 630 0 1 {name=l57 lab=ci_t}
C {devices/lab_pin.sym} 580 690 0 1 {name=l58 lab=ci_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 660 0 0 {name=CI6
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 700 630 0 1 {name=l59 lab=ci_t}
C {devices/lab_pin.sym} 700 690 0 1 {name=l60 lab=ci_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 660 0 0 {name=CI7
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 1 {name=l61 lab=ci_t}
C {devices/lab_pin.sym} 820 690 0 1 {name=l62 lab=ci_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 660 0 0 {name=CI8
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 940 630 0 1 {name=l63 lab=ci_t}
C {devices/lab_pin.sym} 940 690 0 1 {name=l64 lab=ci_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 660 0 0 {name=CI9
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l65 lab=ci_t}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l66 lab=ci_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 660 0 0 {name=CI10
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1180 630 0 1 {name=l67 lab=ci_t}
C {devices/lab_pin.sym} 1180 690 0 1 {name=l68 lab=ci_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 660 0 0 {name=CI11
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l69 lab=ci_t}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l70 lab=ci_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 660 0 0 {name=CI12
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l71 lab=ci_t}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l72 lab=ci_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 800 0 0 {name=CI13
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 100 770 0 1 {name=l73 lab=ci_t}
C {devices/lab_pin.sym} 100 830 0 1 {name=l74 lab=ci_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 800 0 0 {name=CI14
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l75 lab=ci_t}
C {devices/lab_pin.sym} 220 830 0 1 {name=l76 lab=ci_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 800 0 0 {name=CI15
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 340 770 0 1 {name=l77 lab=ci_t}
C {devices/lab_pin.sym} 340 830 0 1 {name=l78 lab=ci_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 800 0 0 {name=CI16
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 460 770 0 1 {name=l79 lab=ci_t}
C {devices/lab_pin.sym} 460 830 0 1 {name=l80 lab=ci_b}
T {Dummy ring: 30 units, both plates on VSS (one instance, MF=30: dummies carry no signal)} 100 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1060 0 0 {name=CDUM
W=4.85
L=4.85
MF=30
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 100 1030 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 100 1090 0 1 {name=l82 lab=VSS}
