v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lt_bias: weak-inversion beta multiplier (res_high_po), start-up, vbn, vcm and the vcm_s buffer.
Core: MN2 (8 units) against MN1 (1 unit), bulks at VSS, R = 4 x 13.1 kOhm: I_u*R = n*(kT/q)*ln 8
(n ~ 1.29 as simulated, moderate inversion included). lvt cascodes MC1, MC2 (gates on nb) give MN1 and MN2 equal VDS
whatever VDD: I_u moves 0.5-1 % over 1.62-1.98 V. I_u = 1.30 / 1.15 / 1.52 uA at tt / ss / ff, 25 C (dvbe bench, iu_ua).
vbp = gate of the unit pfet_01v8 W=2 L=2 (MP1, source and bulk at VDD).
vbn = gate of the unit nfet_01v8 W=2 L=2 (MN3, source and bulk at VSS) carrying I_u.
vcm = VGS(lvt replica MR) + I_u*6 segments: ~0.57 V, tracks the buffer's own load (no systematic offset);
R_f ~0.4 MOhm and 7.2 pF MIM decoupling (can sit over the resistors). vcm_s = unity-gain buffer of vcm (lvt PMOS pair W=128 L=4,
degenerated lvt NMOS mirror of 12 MR replicas a side), tail 24 units (1 pF tail cap), 0.5 pF local MIM. Sized for the top plates' kicks
(design review FC5): the follower's output resistance 1/Gm (5.3 / 5.7 / 4.8 kOhm at tt / ss_cold / ff_hot) sits in series with vbe1's
~22 kOhm under the top plates, so it sets how far vcm_s still is from its final value when t1 opens (vcms_kick: 4.4 uV at ss_cold, row
10 uV; with 8 units and W=32, 18.5 kOhm and 57 uV). Loop phase margin 60.5-66.3 deg with the top plates open, 70.7-79.4 deg in phi1
(vcms_loop); closed-loop tau 12-16 ns into its phi1 load.
Start-up: MK1-3 (gate at vcm) pull x up while vcm = 0; MS1 then pulls vbp low; once vbn is up MS2 holds x
at a few mV and MS1 carries a few pA at most; MK1-3 keep 2-80 nA over corners. 28 units in all: 36.2 uA at tt, 25 C (dvbe bench, ibias_ua).} 0 -1000 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -700 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} 0 -680 0 0 {name=p1 lab=VSS}
C {devices/opin.sym} 0 -660 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} 0 -640 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} 0 -620 0 0 {name=p4 lab=vcm}
C {devices/opin.sym} 0 -600 0 0 {name=p5 lab=vcm_s}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MP1
W=2
L=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l4 lab=VDD}
T {unit pfet (interface): W=2 L=2 diode, sets vbp at I_u} 370 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -350 0 0 {name=MP2
W=2
L=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l5 lab=nb}
C {devices/lab_pin.sym} 280 -350 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l8 lab=VDD}
T {unit copy: feeds MN1 (1:1 mirror of the loop)} 370 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MN1
W=20
L=1
nf=1
mult=1
ad=5.8 pd=40.58
as=5.8 ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l9 lab=nd1}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l12 lab=VSS}
T {W/L=20 keeps gm/Id ~23/V at 1.25 uA (near weak inversion), 20 um2 for matching} 370 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -500 0 0 {name=MN2A
W=20
L=1
nf=1
mult=1
ad=5.8 pd=40.58
as=5.8 ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l13 lab=nd2}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l15 lab=ns}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l16 lab=VSS}
T {K = 8: one of 8 units equal to MN1 (separate instances, common centroid with MN1)} 970 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -350 0 0 {name=MN2B
W=20
L=1
nf=1
mult=1
ad=5.8 pd=40.58
as=5.8 ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l17 lab=nd2}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l18 lab=nb}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l19 lab=ns}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MN2C
W=20
L=1
nf=1
mult=1
ad=5.8 pd=40.58
as=5.8 ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l21 lab=nd2}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l22 lab=nb}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l23 lab=ns}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -50 0 0 {name=MN2D
W=20
L=1
nf=1
mult=1
ad=5.8 pd=40.58
as=5.8 ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l25 lab=nd2}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l26 lab=nb}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l27 lab=ns}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MN2E
W=20
L=1
nf=1
mult=1
ad=5.8 pd=40.58
as=5.8 ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l29 lab=nd2}
C {devices/lab_pin.sym} 880 100 0 0 {name=l30 lab=nb}
C {devices/lab_pin.sym} 920 130 0 1 {name=l31 lab=ns}
C {devices/lab_pin.sym} 920 100 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MN2F
W=20
L=1
nf=1
mult=1
ad=5.8 pd=40.58
as=5.8 ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l33 lab=nd2}
C {devices/lab_pin.sym} 880 250 0 0 {name=l34 lab=nb}
C {devices/lab_pin.sym} 920 280 0 1 {name=l35 lab=ns}
C {devices/lab_pin.sym} 920 250 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MN2G
W=20
L=1
nf=1
mult=1
ad=5.8 pd=40.58
as=5.8 ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l37 lab=nd2}
C {devices/lab_pin.sym} 880 400 0 0 {name=l38 lab=nb}
C {devices/lab_pin.sym} 920 430 0 1 {name=l39 lab=ns}
C {devices/lab_pin.sym} 920 400 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 550 0 0 {name=MN2H
W=20
L=1
nf=1
mult=1
ad=5.8 pd=40.58
as=5.8 ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 520 0 1 {name=l41 lab=nd2}
C {devices/lab_pin.sym} 880 550 0 0 {name=l42 lab=nb}
C {devices/lab_pin.sym} 920 580 0 1 {name=l43 lab=ns}
C {devices/lab_pin.sym} 920 550 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -500 0 0 {name=R1
W=0.69
L=27
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -530 0 1 {name=l45 lab=ns}
C {devices/lab_pin.sym} 1500 -470 0 1 {name=l46 lab=r1}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l47 lab=VSS}
T {R: 4 segments W=0.69 L=27 (13.1 kOhm each, 52.5 kOhm): I_u ~1.3 uA at tt, >= 0.89 uA at ss_cold -40 C (B3: 0.8 uA)} 1540 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -350 0 0 {name=R2
W=0.69
L=27
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -380 0 1 {name=l48 lab=r1}
C {devices/lab_pin.sym} 1500 -320 0 1 {name=l49 lab=r2}
C {devices/lab_pin.sym} 1480 -350 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -200 0 0 {name=R3
W=0.69
L=27
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -230 0 1 {name=l51 lab=r2}
C {devices/lab_pin.sym} 1500 -170 0 1 {name=l52 lab=r3}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -50 0 0 {name=R4
W=0.69
L=27
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -80 0 1 {name=l54 lab=r3}
C {devices/lab_pin.sym} 1500 -20 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MK1
W=0.42
L=20
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 930 0 1 {name=l57 lab=xk1}
C {devices/lab_pin.sym} 280 900 0 0 {name=l58 lab=vcm}
C {devices/lab_pin.sym} 320 870 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 320 900 0 1 {name=l60 lab=VDD}
T {keeper, 3 x L=20 in series with its gate at vcm: pulls x up when vcm = 0 (off state);} 370 880 0 0 0.2 0.2 {}
T {once vcm is up its VSG is near threshold: 2-100 nA over corners} 370 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1050 0 0 {name=MK2
W=0.42
L=20
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 1080 0 1 {name=l61 lab=xk2}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l62 lab=vcm}
C {devices/lab_pin.sym} 320 1020 0 1 {name=l63 lab=xk1}
C {devices/lab_pin.sym} 320 1050 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MK3
W=0.42
L=20
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l65 lab=x}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l66 lab=vcm}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l67 lab=xk2}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MS1
W=0.42
L=2
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 1 {name=l69 lab=vbp}
C {devices/lab_pin.sym} 880 900 0 0 {name=l70 lab=x}
C {devices/lab_pin.sym} 920 930 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 920 900 0 1 {name=l72 lab=VSS}
T {start-up injector: pulls vbp low while x is high; small W/L limits the kick (~10-20 uA)} 970 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1050 0 0 {name=MS2
W=2
L=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 1020 0 1 {name=l73 lab=x}
C {devices/lab_pin.sym} 880 1050 0 0 {name=l74 lab=vbn}
C {devices/lab_pin.sym} 920 1080 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 920 1050 0 1 {name=l76 lab=VSS}
T {unit nfet on vbn: sinks ~I_u, far above the keeper, so x sits at a few mV and MS1 is off} 970 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MP3
W=2
L=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l77 lab=vbn}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l78 lab=vbp}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l80 lab=VDD}
T {unit copy into the vbn diode} 370 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1650 0 0 {name=MN3
W=2
L=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 1620 0 1 {name=l81 lab=vbn}
C {devices/lab_pin.sym} 280 1650 0 0 {name=l82 lab=vbn}
C {devices/lab_pin.sym} 320 1680 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 320 1650 0 1 {name=l84 lab=VSS}
T {unit nfet (interface): W=2 L=2 diode, vbn = its gate at I_u (gm/Id ~13/V, moderate inversion)} 370 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -500 0 0 {name=MP4
W=2
L=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1920 -470 0 1 {name=l85 lab=vrep}
C {devices/lab_pin.sym} 1880 -500 0 0 {name=l86 lab=vbp}
C {devices/lab_pin.sym} 1920 -530 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1920 -500 0 1 {name=l88 lab=VDD}
T {unit copy: replica current I_u} 1970 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -350 0 0 {name=MR
W=10
L=2
nf=1
mult=1
ad=2.9 pd=20.58
as=2.9 ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1920 -380 0 1 {name=l89 lab=vrep}
C {devices/lab_pin.sym} 1880 -350 0 0 {name=l90 lab=vrep}
C {devices/lab_pin.sym} 1920 -320 0 1 {name=l91 lab=sr}
C {devices/lab_pin.sym} 1920 -350 0 1 {name=l92 lab=VSS}
T {lvt replica of one buffer load device (same W, L, current density)} 1970 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -500 0 0 {name=RF1
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -530 0 1 {name=l93 lab=vrep}
C {devices/lab_pin.sym} 1400 -470 0 1 {name=l94 lab=f1}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l95 lab=VSS}
T {R_f: 8 x W=0.35 L=50 (~0.4 MOhm, no dc current): isolates the decoupled vcm from the replica,} 1440 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -350 0 0 {name=RF2
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -380 0 1 {name=l96 lab=f1}
C {devices/lab_pin.sym} 1400 -320 0 1 {name=l97 lab=f2}
C {devices/lab_pin.sym} 1380 -350 0 0 {name=l98 lab=VSS}
T {R_f: 8 x W=0.35 L=50 (~0.4 MOhm, no dc current): isolates the decoupled vcm from the replica,} 1440 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -200 0 0 {name=RF3
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -230 0 1 {name=l99 lab=f2}
C {devices/lab_pin.sym} 1400 -170 0 1 {name=l100 lab=f3}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l101 lab=VSS}
T {R_f: 8 x W=0.35 L=50 (~0.4 MOhm, no dc current): isolates the decoupled vcm from the replica,} 1440 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -50 0 0 {name=RF4
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -80 0 1 {name=l102 lab=f3}
C {devices/lab_pin.sym} 1400 -20 0 1 {name=l103 lab=f4}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l104 lab=VSS}
T {R_f: 8 x W=0.35 L=50 (~0.4 MOhm, no dc current): isolates the decoupled vcm from the replica,} 1440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 100 0 0 {name=RF5
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l105 lab=f4}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l106 lab=f5}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l107 lab=VSS}
T {R_f: 8 x W=0.35 L=50 (~0.4 MOhm, no dc current): isolates the decoupled vcm from the replica,} 1440 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 250 0 0 {name=RF6
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 220 0 1 {name=l108 lab=f5}
C {devices/lab_pin.sym} 1400 280 0 1 {name=l109 lab=f6}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l110 lab=VSS}
T {R_f: 8 x W=0.35 L=50 (~0.4 MOhm, no dc current): isolates the decoupled vcm from the replica,} 1440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 400 0 0 {name=RF7
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l111 lab=f6}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l112 lab=f7}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l113 lab=VSS}
T {R_f: 8 x W=0.35 L=50 (~0.4 MOhm, no dc current): isolates the decoupled vcm from the replica,} 1440 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 550 0 0 {name=RF8
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 520 0 1 {name=l114 lab=f7}
C {devices/lab_pin.sym} 1400 580 0 1 {name=l115 lab=vcm}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l116 lab=VSS}
T {R_f: 8 x W=0.35 L=50 (~0.4 MOhm, no dc current): isolates the decoupled vcm from the replica,} 1440 530 0 0 0.2 0.2 {}
T {so the buffer input's kick coupling cannot leak away and come back as a residue (4x less)} 1440 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 -500 0 0 {name=RR1
W=0.69
L=28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 -530 0 1 {name=l117 lab=sr}
C {devices/lab_pin.sym} 2500 -470 0 1 {name=l118 lab=q1}
C {devices/lab_pin.sym} 2480 -500 0 0 {name=l119 lab=VSS}
T {6 segments: +I_u*82 kOhm = 0.10 V (PTAT) on the lvt VGS: vcm ~0.57 V} 2540 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 -350 0 0 {name=RR2
W=0.69
L=28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 -380 0 1 {name=l120 lab=q1}
C {devices/lab_pin.sym} 2500 -320 0 1 {name=l121 lab=q2}
C {devices/lab_pin.sym} 2480 -350 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2500 -200 0 0 {name=RR3
W=0.69
L=28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 -230 0 1 {name=l123 lab=q2}
C {devices/lab_pin.sym} 2500 -170 0 1 {name=l124 lab=q3}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2500 -50 0 0 {name=RR4
W=0.69
L=28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 -80 0 1 {name=l126 lab=q3}
C {devices/lab_pin.sym} 2500 -20 0 1 {name=l127 lab=q4}
C {devices/lab_pin.sym} 2480 -50 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2500 100 0 0 {name=RR5
W=0.69
L=28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 70 0 1 {name=l129 lab=q4}
C {devices/lab_pin.sym} 2500 130 0 1 {name=l130 lab=q5}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2500 250 0 0 {name=RR6
W=0.69
L=28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 220 0 1 {name=l132 lab=q5}
C {devices/lab_pin.sym} 2500 280 0 1 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 2480 250 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -500 0 0 {name=CV1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -530 0 1 {name=l135 lab=vcm}
C {devices/lab_pin.sym} 3000 -470 0 1 {name=l136 lab=VSS}
T {4 x 1.8 pF MIM: quiet vcm; residue of a 60 fC kick at the end of phi1 < 6 uV} 3040 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -350 0 0 {name=CV2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -380 0 1 {name=l137 lab=vcm}
C {devices/lab_pin.sym} 3000 -320 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -200 0 0 {name=CV3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -230 0 1 {name=l139 lab=vcm}
C {devices/lab_pin.sym} 3000 -170 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -50 0 0 {name=CV4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -80 0 1 {name=l141 lab=vcm}
C {devices/lab_pin.sym} 3000 -20 0 1 {name=l142 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 600 0 0 {name=MT
W=2
L=2
nf=1
mult=60
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l143 lab=tail}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l144 lab=vbp}
C {devices/lab_pin.sym} 1920 570 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 1920 600 0 1 {name=l146 lab=VDD}
T {tail: 60 unit copies (mult=60), 78 uA at tt. The follower's output resistance 1/Gm sits in series with vbe1's ~22 kOhm under the top plates, so it sets how far vcm_s still is from its final value when t1 opens (vcms_kick, ss_cold, extracted core): 8 units, W=32: 18.5 kOhm, 57 uV; 16 units, W=128: 7.7 kOhm, 9.3 uV; 24 units, W=128: 5.7 kOhm, 4.4 uV at 50 % duty, 20.3 uV with t1 on for 418 ns (45 % at 1.05 MHz, design review BR4); 60 units, W=320, loads and tail cap scaled with it: see the datasheet's vcm_s table (row 10 uV at the duty's ends)} 1970 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 750 0 0 {name=MI1
W=320
L=4
nf=10
mult=1
ad=46.4 pd=322.9
as=55.68 ps=387.48
nrd=0.000906 nrs=0.000906
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1920 780 0 1 {name=l147 lab=da}
C {devices/lab_pin.sym} 1880 750 0 0 {name=l148 lab=vcm}
C {devices/lab_pin.sym} 1920 720 0 1 {name=l149 lab=tail}
C {devices/lab_pin.sym} 1920 750 0 1 {name=l150 lab=VDD}
T {lvt pair: headroom at 1.62 V; W=320 (10 fingers of 32) L=4: W/L 80 at 30 I_u a side, the density of W=128 at 12 I_u (near weak inversion, Gm 1.2x that of W/L 8 at the same current); 1280 um2 (512 um2 at W=128 gave a buffer offset sigma of 0.75 mV over 20 seeds at tt); bulk at VDD} 1970 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 750 0 0 {name=MI2
W=320
L=4
nf=10
mult=1
ad=46.4 pd=322.9
as=55.68 ps=387.48
nrd=0.000906 nrs=0.000906
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2520 780 0 1 {name=l151 lab=vcm_s}
C {devices/lab_pin.sym} 2480 750 0 0 {name=l152 lab=vcm_s}
C {devices/lab_pin.sym} 2520 720 0 1 {name=l153 lab=tail}
C {devices/lab_pin.sym} 2520 750 0 1 {name=l154 lab=VDD}
T {feedback side: gate tied to the output (unity gain)} 2570 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 900 0 0 {name=ML1A
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1920 870 0 1 {name=l155 lab=da}
C {devices/lab_pin.sym} 1880 900 0 0 {name=l156 lab=da}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l157 lab=sa}
C {devices/lab_pin.sym} 1920 900 0 1 {name=l158 lab=VSS}
T {12 per side, each W=25 at 2.5 I_u (30 I_u a side): MR's current density, so da = vcm by construction (matched VDS)} 1970 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 900 0 0 {name=ML2A
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2520 870 0 1 {name=l159 lab=vcm_s}
C {devices/lab_pin.sym} 2480 900 0 0 {name=l160 lab=da}
C {devices/lab_pin.sym} 2520 930 0 1 {name=l161 lab=sb}
C {devices/lab_pin.sym} 2520 900 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 1050 0 0 {name=ML1B
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1920 1020 0 1 {name=l163 lab=da}
C {devices/lab_pin.sym} 1880 1050 0 0 {name=l164 lab=da}
C {devices/lab_pin.sym} 1920 1080 0 1 {name=l165 lab=sa}
C {devices/lab_pin.sym} 1920 1050 0 1 {name=l166 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1050 0 0 {name=ML2B
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2520 1020 0 1 {name=l167 lab=vcm_s}
C {devices/lab_pin.sym} 2480 1050 0 0 {name=l168 lab=da}
C {devices/lab_pin.sym} 2520 1080 0 1 {name=l169 lab=sb}
C {devices/lab_pin.sym} 2520 1050 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 1200 0 0 {name=ML1C
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1920 1170 0 1 {name=l171 lab=da}
C {devices/lab_pin.sym} 1880 1200 0 0 {name=l172 lab=da}
C {devices/lab_pin.sym} 1920 1230 0 1 {name=l173 lab=sa}
C {devices/lab_pin.sym} 1920 1200 0 1 {name=l174 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1200 0 0 {name=ML2C
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2520 1170 0 1 {name=l175 lab=vcm_s}
C {devices/lab_pin.sym} 2480 1200 0 0 {name=l176 lab=da}
C {devices/lab_pin.sym} 2520 1230 0 1 {name=l177 lab=sb}
C {devices/lab_pin.sym} 2520 1200 0 1 {name=l178 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 1350 0 0 {name=ML1D
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1920 1320 0 1 {name=l179 lab=da}
C {devices/lab_pin.sym} 1880 1350 0 0 {name=l180 lab=da}
C {devices/lab_pin.sym} 1920 1380 0 1 {name=l181 lab=sa}
C {devices/lab_pin.sym} 1920 1350 0 1 {name=l182 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1350 0 0 {name=ML2D
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2520 1320 0 1 {name=l183 lab=vcm_s}
C {devices/lab_pin.sym} 2480 1350 0 0 {name=l184 lab=da}
C {devices/lab_pin.sym} 2520 1380 0 1 {name=l185 lab=sb}
C {devices/lab_pin.sym} 2520 1350 0 1 {name=l186 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 900 0 0 {name=RA1
W=0.69
L=28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 870 0 1 {name=l187 lab=sa}
C {devices/lab_pin.sym} 3000 930 0 1 {name=l188 lab=VSS}
C {devices/lab_pin.sym} 2980 900 0 0 {name=l189 lab=VSS}
T {degeneration: 0.2 segment per side (five in parallel, RA1-5, RB1-5): 30 I_u x 0.2 R = I_u x 6 R, the replica's drop} 3040 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 1050 0 0 {name=RA2
W=0.69
L=28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 1020 0 1 {name=l190 lab=sa}
C {devices/lab_pin.sym} 3000 1080 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 2980 1050 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 1200 0 0 {name=RB1
W=0.69
L=28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 1170 0 1 {name=l196 lab=sb}
C {devices/lab_pin.sym} 3000 1230 0 1 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 1350 0 0 {name=RB2
W=0.69
L=28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 1320 0 1 {name=l199 lab=sb}
C {devices/lab_pin.sym} 3000 1380 0 1 {name=l200 lab=VSS}
C {devices/lab_pin.sym} 2980 1350 0 0 {name=l201 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 750 0 0 {name=CS model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 720 0 1 {name=l205 lab=vcm_s}
C {devices/lab_pin.sym} 3500 780 0 1 {name=l206 lab=VSS}
T {0.5 pF local MIM: keeps the buffer stable with the top plates open} 3540 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 1050 0 0 {name=CT model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 1020 0 1 {name=l207 lab=tail}
C {devices/lab_pin.sym} 3500 1080 0 1 {name=l208 lab=VSS}
T {2.5 pF on the tail (1 pF per 24 units, scaled with the pair): holds it still under a kick, so MI1 does not carry the kick into vcm} 3540 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 -500 0 0 {name=MC1
W=10
L=2
nf=1
mult=1
ad=2.9 pd=20.58
as=2.9 ps=20.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3820 -530 0 1 {name=lMC1d lab=nb}
C {devices/lab_pin.sym} 3780 -500 0 0 {name=lMC1g lab=nb}
C {devices/lab_pin.sym} 3820 -470 0 1 {name=lMC1s lab=nd1}
C {devices/lab_pin.sym} 3820 -500 0 1 {name=lMC1b lab=VSS}
T {cascode of MN1, gate at nb: lvt, so nd1 = nb - VGS(MC1) ~0.06-0.07 V; L=2 W=10: low DIBL, yet small gate area on nb (start-up time)} 3870 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 -300 0 0 {name=MC2
W=10
L=2
nf=1
mult=8
ad=2.9 pd=20.58
as=2.9 ps=20.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3820 -330 0 1 {name=lMC2d lab=vbp}
C {devices/lab_pin.sym} 3780 -300 0 0 {name=lMC2g lab=nb}
C {devices/lab_pin.sym} 3820 -270 0 1 {name=lMC2s lab=nd2}
C {devices/lab_pin.sym} 3820 -300 0 1 {name=lMC2b lab=VSS}
T {cascode of MN2 (8 x MC1, VGS lower by n(kT/q)ln 8 = I_u R): nd2 - ns = nd1, so MN2 and MN1 see equal VDS;} 3870 -320 0 0 0.2 0.2 {}
T {MC2 shields MN2 from vbp, which follows VDD (weak-inversion DIBL: 6 % of current over 1.62-1.98 V at L=1); I_u moves 0.4 % over that range (second review, case 2)} 3870 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 1500 0 0 {name=ML1E
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1920 1470 0 1 {name=lML1Ed lab=da}
C {devices/lab_pin.sym} 1880 1500 0 0 {name=lML1Eg lab=da}
C {devices/lab_pin.sym} 1920 1530 0 1 {name=lML1Es lab=sa}
C {devices/lab_pin.sym} 1920 1500 0 1 {name=lML1Eb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1500 0 0 {name=ML2E
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2520 1470 0 1 {name=lML2Ed lab=vcm_s}
C {devices/lab_pin.sym} 2480 1500 0 0 {name=lML2Eg lab=da}
C {devices/lab_pin.sym} 2520 1530 0 1 {name=lML2Es lab=sb}
C {devices/lab_pin.sym} 2520 1500 0 1 {name=lML2Eb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 1650 0 0 {name=ML1F
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1920 1620 0 1 {name=lML1Fd lab=da}
C {devices/lab_pin.sym} 1880 1650 0 0 {name=lML1Fg lab=da}
C {devices/lab_pin.sym} 1920 1680 0 1 {name=lML1Fs lab=sa}
C {devices/lab_pin.sym} 1920 1650 0 1 {name=lML1Fb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1650 0 0 {name=ML2F
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2520 1620 0 1 {name=lML2Fd lab=vcm_s}
C {devices/lab_pin.sym} 2480 1650 0 0 {name=lML2Fg lab=da}
C {devices/lab_pin.sym} 2520 1680 0 1 {name=lML2Fs lab=sb}
C {devices/lab_pin.sym} 2520 1650 0 1 {name=lML2Fb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 1800 0 0 {name=ML1G
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1920 1770 0 1 {name=lML1Gd lab=da}
C {devices/lab_pin.sym} 1880 1800 0 0 {name=lML1Gg lab=da}
C {devices/lab_pin.sym} 1920 1830 0 1 {name=lML1Gs lab=sa}
C {devices/lab_pin.sym} 1920 1800 0 1 {name=lML1Gb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1800 0 0 {name=ML2G
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2520 1770 0 1 {name=lML2Gd lab=vcm_s}
C {devices/lab_pin.sym} 2480 1800 0 0 {name=lML2Gg lab=da}
C {devices/lab_pin.sym} 2520 1830 0 1 {name=lML2Gs lab=sb}
C {devices/lab_pin.sym} 2520 1800 0 1 {name=lML2Gb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 1950 0 0 {name=ML1H
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1920 1920 0 1 {name=lML1Hd lab=da}
C {devices/lab_pin.sym} 1880 1950 0 0 {name=lML1Hg lab=da}
C {devices/lab_pin.sym} 1920 1980 0 1 {name=lML1Hs lab=sa}
C {devices/lab_pin.sym} 1920 1950 0 1 {name=lML1Hb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1950 0 0 {name=ML2H
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2520 1920 0 1 {name=lML2Hd lab=vcm_s}
C {devices/lab_pin.sym} 2480 1950 0 0 {name=lML2Hg lab=da}
C {devices/lab_pin.sym} 2520 1980 0 1 {name=lML2Hs lab=sb}
C {devices/lab_pin.sym} 2520 1950 0 1 {name=lML2Hb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 2100 0 0 {name=ML1I
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1920 2070 0 1 {name=lML1Id lab=da}
C {devices/lab_pin.sym} 1880 2100 0 0 {name=lML1Ig lab=da}
C {devices/lab_pin.sym} 1920 2130 0 1 {name=lML1Is lab=sa}
C {devices/lab_pin.sym} 1920 2100 0 1 {name=lML1Ib lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 2100 0 0 {name=ML2I
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2520 2070 0 1 {name=lML2Id lab=vcm_s}
C {devices/lab_pin.sym} 2480 2100 0 0 {name=lML2Ig lab=da}
C {devices/lab_pin.sym} 2520 2130 0 1 {name=lML2Is lab=sb}
C {devices/lab_pin.sym} 2520 2100 0 1 {name=lML2Ib lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 2250 0 0 {name=ML1J
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1920 2220 0 1 {name=lML1Jd lab=da}
C {devices/lab_pin.sym} 1880 2250 0 0 {name=lML1Jg lab=da}
C {devices/lab_pin.sym} 1920 2280 0 1 {name=lML1Js lab=sa}
C {devices/lab_pin.sym} 1920 2250 0 1 {name=lML1Jb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 2250 0 0 {name=ML2J
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2520 2220 0 1 {name=lML2Jd lab=vcm_s}
C {devices/lab_pin.sym} 2480 2250 0 0 {name=lML2Jg lab=da}
C {devices/lab_pin.sym} 2520 2280 0 1 {name=lML2Js lab=sb}
C {devices/lab_pin.sym} 2520 2250 0 1 {name=lML2Jb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 2400 0 0 {name=ML1K
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1920 2370 0 1 {name=lML1Kd lab=da}
C {devices/lab_pin.sym} 1880 2400 0 0 {name=lML1Kg lab=da}
C {devices/lab_pin.sym} 1920 2430 0 1 {name=lML1Ks lab=sa}
C {devices/lab_pin.sym} 1920 2400 0 1 {name=lML1Kb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 2400 0 0 {name=ML2K
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2520 2370 0 1 {name=lML2Kd lab=vcm_s}
C {devices/lab_pin.sym} 2480 2400 0 0 {name=lML2Kg lab=da}
C {devices/lab_pin.sym} 2520 2430 0 1 {name=lML2Ks lab=sb}
C {devices/lab_pin.sym} 2520 2400 0 1 {name=lML2Kb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 2550 0 0 {name=ML1L
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1920 2520 0 1 {name=lML1Ld lab=da}
C {devices/lab_pin.sym} 1880 2550 0 0 {name=lML1Lg lab=da}
C {devices/lab_pin.sym} 1920 2580 0 1 {name=lML1Ls lab=sa}
C {devices/lab_pin.sym} 1920 2550 0 1 {name=lML1Lb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 2550 0 0 {name=ML2L
W=25
L=2
nf=1
mult=1
ad=7.25 pd=50.58
as=7.25 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2520 2520 0 1 {name=lML2Ld lab=vcm_s}
C {devices/lab_pin.sym} 2480 2550 0 0 {name=lML2Lg lab=da}
C {devices/lab_pin.sym} 2520 2580 0 1 {name=lML2Ls lab=sb}
C {devices/lab_pin.sym} 2520 2550 0 1 {name=lML2Lb lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 1500 0 0 {name=RA3
W=0.69
L=28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 1470 0 1 {name=l901 lab=sa}
C {devices/lab_pin.sym} 3000 1530 0 1 {name=l902 lab=VSS}
C {devices/lab_pin.sym} 2980 1500 0 0 {name=l903 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 1650 0 0 {name=RA4
W=0.69
L=28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 1620 0 1 {name=l904 lab=sa}
C {devices/lab_pin.sym} 3000 1680 0 1 {name=l905 lab=VSS}
C {devices/lab_pin.sym} 2980 1650 0 0 {name=l906 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 1800 0 0 {name=RA5
W=0.69
L=28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 1770 0 1 {name=l907 lab=sa}
C {devices/lab_pin.sym} 3000 1830 0 1 {name=l908 lab=VSS}
C {devices/lab_pin.sym} 2980 1800 0 0 {name=l909 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 1950 0 0 {name=RB3
W=0.69
L=28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 1920 0 1 {name=l910 lab=sb}
C {devices/lab_pin.sym} 3000 1980 0 1 {name=l911 lab=VSS}
C {devices/lab_pin.sym} 2980 1950 0 0 {name=l912 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 2100 0 0 {name=RB4
W=0.69
L=28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 2070 0 1 {name=l913 lab=sb}
C {devices/lab_pin.sym} 3000 2130 0 1 {name=l914 lab=VSS}
C {devices/lab_pin.sym} 2980 2100 0 0 {name=l915 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 2250 0 0 {name=RB5
W=0.69
L=28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 2220 0 1 {name=l916 lab=sb}
C {devices/lab_pin.sym} 3000 2280 0 1 {name=l917 lab=VSS}
C {devices/lab_pin.sym} 2980 2250 0 0 {name=l918 lab=VSS}
