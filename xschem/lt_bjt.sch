v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lt_bjt: pnp_05v5_W3p40L3p40 pair (NF 1.0009) at I and 8I, collectors and bases at VSS.
Mirror: nine equal pfet_01v8 W=14 L=8 on vbp (M1 for Q1, M2A-H for Q2), two dummies (all terminals at VDD)
at the ends of the row. W=14 L=8 carries ~1.31 uA at tt (0.89 uA at ss_cold, -40 C): the L=8 device runs
~0.6x the W=2 L=2 unit, so W/L = 1.75; 112 um2 each for a 1:8 ratio sigma of ~0.8 % (dVBE sigma ~0.4 %).
Cascodes MCA, MCB (pfet_01v8_lvt, gates at vbp) hold every mirror unit's VSD at ~0.5 V whatever VDD and VBE.
R_c (res_high_po W=2.85 L=6.6, ~0.89 kOhm) in Q1's emitter, vbe1 above it: subtracts I*R_c = (R_c/R)*n*(kT/q)*ln 8
(PTAT) from the card's excess dVBE (reverse Early, high injection; design review B1): residual within +-0.53 %
over corners and -40..85 C. No local decoupling: vbe1 recovers to < 1 uV within 400 ns of the bottom-plate load.} 0 -900 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -600 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} 0 -580 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} 0 -560 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} 0 -540 0 0 {name=p3 lab=vbe1}
C {devices/opin.sym} 0 -520 0 0 {name=p4 lab=vbe2}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MD1
W=14
L=8
nf=1
mult=1
ad=4.06 pd=28.58
as=4.06 ps=28.58
nrd=0.02071 nrs=0.02071
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l4 lab=VDD}
T {dummy (row end)} 370 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=M1
W=14
L=8
nf=1
mult=1
ad=4.06 pd=28.58
as=4.06 ps=28.58
nrd=0.02071 nrs=0.02071
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l5 lab=s1}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l8 lab=VDD}
T {Q1 source: W=14 L=8, 1.31 uA at tt; large area for the 1:8 ratio} 370 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=M2A
W=14
L=8
nf=1
mult=1
ad=4.06 pd=28.58
as=4.06 ps=28.58
nrd=0.02071 nrs=0.02071
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l9 lab=s2}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l12 lab=VDD}
T {Q2 source: 8 separate units equal to M1 (common centroid with M1)} 970 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=M2B
W=14
L=8
nf=1
mult=1
ad=4.06 pd=28.58
as=4.06 ps=28.58
nrd=0.02071 nrs=0.02071
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l13 lab=s2}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M2C
W=14
L=8
nf=1
mult=1
ad=4.06 pd=28.58
as=4.06 ps=28.58
nrd=0.02071 nrs=0.02071
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l17 lab=s2}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 50 0 0 {name=M2D
W=14
L=8
nf=1
mult=1
ad=4.06 pd=28.58
as=4.06 ps=28.58
nrd=0.02071 nrs=0.02071
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 80 0 1 {name=l21 lab=s2}
C {devices/lab_pin.sym} 880 50 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 920 20 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 920 50 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M2E
W=14
L=8
nf=1
mult=1
ad=4.06 pd=28.58
as=4.06 ps=28.58
nrd=0.02071 nrs=0.02071
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l25 lab=s2}
C {devices/lab_pin.sym} 880 200 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 920 170 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 920 200 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 350 0 0 {name=M2F
W=14
L=8
nf=1
mult=1
ad=4.06 pd=28.58
as=4.06 ps=28.58
nrd=0.02071 nrs=0.02071
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 380 0 1 {name=l29 lab=s2}
C {devices/lab_pin.sym} 880 350 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 920 320 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 920 350 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=M2G
W=14
L=8
nf=1
mult=1
ad=4.06 pd=28.58
as=4.06 ps=28.58
nrd=0.02071 nrs=0.02071
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 530 0 1 {name=l33 lab=s2}
C {devices/lab_pin.sym} 880 500 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 920 470 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 920 500 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 650 0 0 {name=M2H
W=14
L=8
nf=1
mult=1
ad=4.06 pd=28.58
as=4.06 ps=28.58
nrd=0.02071 nrs=0.02071
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 680 0 1 {name=l37 lab=s2}
C {devices/lab_pin.sym} 880 650 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 920 620 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 920 650 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MD2
W=14
L=8
nf=1
mult=1
ad=4.06 pd=28.58
as=4.06 ps=28.58
nrd=0.02071 nrs=0.02071
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l44 lab=VDD}
T {dummy (row end)} 370 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -400 0 0 {name=RC
W=2.85
L=6.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -430 0 1 {name=l45 lab=vbe1}
C {devices/lab_pin.sym} 1500 -370 0 1 {name=l46 lab=e1}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l47 lab=VSS}
T {R_c ~0.88 kOhm: cancels the card's +1.6..2.6 % excess dVBE (B1)} 1540 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1500 -100 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l48 lab=e1}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l50 lab=VSS}
T {Q1 at I (W3p40L3p40)} 1570 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1900 -100 0 0 {name=Q2
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l51 lab=vbe2}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l53 lab=VSS}
T {Q2 at 8I, equal device} 1970 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -400 0 0 {name=MCA
W=10
L=1
nf=1
mult=1
ad=2.9 pd=20.58
as=2.9 ps=20.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=lMCAd lab=vbe1}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=lMCAg lab=vbp}
C {devices/lab_pin.sym} 2420 -430 0 1 {name=lMCAs lab=s1}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=lMCAb lab=VDD}
T {cascode of M1, gate at vbp: lvt, so s1 = vbp + VSG(MCA) leaves M1 ~0.5 V of VSD at every corner} 2470 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -200 0 0 {name=MCB
W=10
L=1
nf=1
mult=8
ad=2.9 pd=20.58
as=2.9 ps=20.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2420 -170 0 1 {name=lMCBd lab=vbe2}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=lMCBg lab=vbp}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=lMCBs lab=s2}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=lMCBb lab=VDD}
T {cascode of M2A-H: 8 x MCA at 8 x the current, so s2 = s1 and the 1:8 ratio sees equal VSD} 2470 -220 0 0 0.2 0.2 {}
T {The cascodes hold the mirror's VSD while VDD moves: lt_bjt's current follows the core alone (second review, case 2); their mismatch does not set the ratio} 2470 -160 0 0 0.2 0.2 {}
