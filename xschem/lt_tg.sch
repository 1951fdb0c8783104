v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lt_tg: CMOS transmission gate. Sizes are instance parameters (Wn, Wp, L); en = 1 closes it.
lvt NMOS: lower VT keeps the gate on at vbe1/vcm levels at ss_cold, 1.62 V.
In the integrator core every switched node lies between 0 V and ~0.85 V (vbe2 at -40 C), where the
pfet_01v8 (|VT| ~0.9-1 V) does not conduct: the lvt NMOS carries each switch, and the PMOS stays as the
complementary device whose overlap feedthrough (enb rising) offsets the NMOS's (en falling).
The lvt NMOS has its lowest VT near L = 0.35 um (halo implant): R_on*W at 0.85 V, ss_cold is
~35 kOhm*um at L = 0.35 against ~110 kOhm*um at L = 0.15, so the switches on vbe1/vbe2 use L = 0.35.
Sizes of each use and their R_on*C and injection estimates: spice/integ_core.spice.} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=MN
W=Wn
L=L
nf=1
mult=1
ad="'Wn*0.29'" pd="'2*(Wn+0.29)'"
as="'Wn*0.29'" ps="'2*(Wn+0.29)'"
nrd="'0.29/Wn'" nrs="'0.29/Wn'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l2 lab=b}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MP
W=Wp
L=L
nf=1
mult=1
ad="'Wp*0.29'" pd="'2*(Wp+0.29)'"
as="'Wp*0.29'" ps="'2*(Wp+0.29)'"
nrd="'0.29/Wp'" nrs="'0.29/Wp'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l6 lab=b}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l7 lab=enb}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l8 lab=VDD}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 0 -140 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} 0 -120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 -100 0 0 {name=p6 lab=VSS}
