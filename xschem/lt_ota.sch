v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lt_ota: two-stage Miller OTA, PMOS (lvt) input pair, NMOS mirror, NMOS common-source second stage,
Miller cap C_c with nulling resistor R_z. inp = + input (tied to vcm in use), inn = - input (vg).
Bias: unit pfet W=2 L=2 copies of vbp (I_u = 1.25 uA at tt): tail 20 units (25 uA), second stage 32 units (40 uA);
copies of the unit keep the ratio exact over corners and give the layout one unit to array. 65 uA in all (budget 90 uA).
Targets (architecture): A0 >= 70 dB, GBW ~45 MHz at tt, SR >= 15 V/us at ss_cold, PM >= 60 deg in every phase,
offset sigma <= 2 mV. Sized from the two-stage Miller equations, then by simulation against the SC settling
("Design optimization of analog integrated circuits using simulation-based genetic algorithm", sections 2 and 4).
First cut, C_c = 0.50 pF (build/wb, I_u = 1.25 uA): A0 75.5 / 76.3 / 74.5 dB and GBW 62 / 64 / 64 MHz at tt / ss_cold / ff_hot
(GBW 46 MHz at ss_cold with I_u = 0.89 uA); SR 42 V/us rising at tt, 26 V/us at ss_cold with I_u = 0.89 uA;
offset sigma 1.38 mV (Monte Carlo, 40 seeds, tt); loop PM >= 62 deg in every phase (benches/integ_loop.sp).} 0 -840 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -460 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} 0 -440 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} 0 -420 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} 0 -400 0 0 {name=p3 lab=inn}
C {devices/opin.sym} 0 -380 0 0 {name=p4 lab=out}
C {devices/ipin.sym} 0 -360 0 0 {name=p5 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M5
W=2
L=2
nf=1
mult=20
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {M5 tail: 20 copies of the unit W2 L2 (mult=20), 25 uA (16 copies gave GBW 37.5 MHz at ss_cold
with I_u = 0.89 uA, too close to 36). SR = I_tail/C_c = 42 V/us at C_c = 0.60 pF (26 V/us simulated at ss_cold with 0.50 pF, I_u = 0.89 uA).
L=2: high r_o for CMRR; V_dsat ~0.2 V fits the 0.31 V left at ss_cold.} 280 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 180 0 0 {name=M1
W=120
L=1
nf=12
mult=1
ad=17.4 pd=123.48
as=20.3 ps=144.06
nrd=0.0024 nrs=0.0024
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 210 0 1 {name=l5 lab=n1d}
C {devices/lab_pin.sym} 180 180 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 220 150 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 180 0 1 {name=l8 lab=VDD}
T {M1/M2 input pair, pfet_01v8_lvt W=120 L=1 (12 fingers), 12.5 uA each.
lvt: |VT| ~0.45-0.65 V keeps the tail source saturated at ss_cold (1.62 V, vcm 0.55 V);
the regular pfet (|VT| ~1 V) leaves no headroom. gm/Id = 16.8 (moderate inversion), gm1 = 0.21 mS.
Pelgrom: A_VT = 10.9 mV um per device -> sigma(dVT) = 1.41 mV at W*L = 120 um2.
Bulk at VDD: body effect raises |VT| by ~0.1 V at ff_hot, so the pair keeps V_SD > 0.35 V
(A0 74 dB at ff_hot instead of 70); at ss_cold the body bias is only ~0.3 V.} 280 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 420 0 0 {name=M2
W=120
L=1
nf=12
mult=1
ad=17.4 pd=123.48
as=20.3 ps=144.06
nrd=0.0024 nrs=0.0024
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l9 lab=n1}
C {devices/lab_pin.sym} 180 420 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 220 390 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 220 420 0 1 {name=l12 lab=VDD}
T {M2: matched to M1 (separate instance: its own mismatch draw).} 280 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 560 0 0 {name=M3
W=12
L=2
nf=2
mult=1
ad=1.74 pd=12.58
as=3.48 ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 530 0 1 {name=l13 lab=n1d}
C {devices/lab_pin.sym} 180 560 0 0 {name=l14 lab=n1d}
C {devices/lab_pin.sym} 220 590 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 560 0 1 {name=l16 lab=VSS}
T {M3/M4 mirror, nfet_01v8 W=12 L=2: strong inversion (gm3/gm1 = 0.86) and
A_VT = 3.4 mV um -> sigma(dVT) = 0.97 mV, 0.83 mV input-referred.
Total offset (Pelgrom) sqrt(1.41^2 + 0.83^2) = 1.64 mV <= 2 mV (Monte Carlo: 1.38 mV).
Mirror pole gm3/(2 Cgs) ~ 100 MHz, above the loop crossover (~20-45 MHz).} 280 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 760 0 0 {name=M4
W=12
L=2
nf=2
mult=1
ad=1.74 pd=12.58
as=3.48 ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 730 0 1 {name=l17 lab=n1}
C {devices/lab_pin.sym} 180 760 0 0 {name=l18 lab=n1d}
C {devices/lab_pin.sym} 220 790 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 220 760 0 1 {name=l20 lab=VSS}
T {M4: matched to M3.} 280 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M6
W=32
L=1.5
nf=4
mult=1
ad=4.64 pd=33.16
as=6.96 ps=49.74
nrd=0.0091 nrs=0.0091
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 1 {name=l21 lab=out}
C {devices/lab_pin.sym} 180 900 0 0 {name=l22 lab=n1}
C {devices/lab_pin.sym} 220 930 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 220 900 0 1 {name=l24 lab=VSS}
T {M6 second stage, W=32 L=1.5 (4 fingers), 40 uA: gm6 = 0.59 mS puts p2 = gm6/C_L
above 2.5x the loop crossover in hold/reset; W chosen so V_GS6 = V_GS3 within 2 mV
(no systematic offset); L=1.5 rather than 2 halves C_gs6 on n1 for phase margin.} 280 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1080 0 0 {name=M7
W=2
L=2
nf=1
mult=32
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 1110 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} 180 1080 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 220 1050 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 220 1080 0 1 {name=l28 lab=VDD}
T {M7 load: 32 unit copies (mult=32), 40 uA: slews C_c + C_L (~1 pF) at ~40 V/us;
swing vcm +- 0.25 V (0.3 to 0.8 V) keeps M6 and M7 saturated.} 280 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1240 0 0 {name=RZ
W=1.41
L=23
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1210 0 1 {name=l29 lab=n1}
C {devices/lab_pin.sym} 200 1270 0 1 {name=l30 lab=nz}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l31 lab=VSS}
T {R_z nulling resistor, res_high_po W=1.41 L=23 (a kit width; W=1 L=16 had the same 5.57 / 6.11 / 4.96 kOhm
at tt / ss_cold / ff_hot, W=1.41 L=23 gives 5.57 / 6.12 / 4.95 kOhm): 5.6 kOhm, ~3x 1/gm6 (~1.9 kOhm):
the Miller zero 1/(2 pi C_c (R_z - 1/gm6)) ~85 MHz is in the left half plane, above the phi2
crossover (~23 MHz). 4.1 kOhm left 57 deg in reset at ff_hot; 6.1 kOhm flattened the reset loop gain
near 0 dB at ss_cold (crossover 100-140 MHz over mismatch, PM down to 63 deg); 5.6 kOhm keeps >= 62 deg in both.} 280 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1440 0 0 {name=CC
W=19.5
L=19.5
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 200 1410 0 1 {name=l32 lab=nz}
C {devices/lab_pin.sym} 200 1470 0 1 {name=l33 lab=out}
T {C_c MIM 19.5 x 19.5 um, 0.76 pF: GBW = gm1/(2 pi C_c). The loop gain read by double injection at the input gates
(integ_loop) on the drawn core left 50.4 deg in reset at ff_hot with 0.60 pF (the closed-loop reading had said 59.8),
so 0.76 pF: 62.8 deg there in a run of the extracted netlist with C_c resized. 0.50 pF (15.7 um) was the first cut's,
0.60 pF (17.2 um) the first drawn core's (docs/failures.md, "Integrator core layout" and "The integrator's loop read
from the closed loop"). MIM tracks C_I over corners. Bottom plate (c1) on the low-impedance output.} 280 1410 0 0 0.2 0.2 {}
