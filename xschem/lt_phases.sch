v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lt_phases: placeholder, ports only; the block is being designed.} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} 0 -260 0 0 {name=p2 lab=clk_in}
C {devices/ipin.sym} 0 -240 0 0 {name=p3 lab=cal}
C {devices/ipin.sym} 0 -220 0 0 {name=p4 lab=rst_int}
C {devices/ipin.sym} 0 -200 0 0 {name=p5 lab=bs}
C {devices/opin.sym} 0 -180 0 0 {name=p6 lab=phi1}
C {devices/opin.sym} 0 -160 0 0 {name=p7 lab=phi2}
C {devices/opin.sym} 0 -140 0 0 {name=p8 lab=t1}
C {devices/opin.sym} 0 -120 0 0 {name=p9 lab=t1b}
C {devices/opin.sym} 0 -100 0 0 {name=p10 lab=t2}
C {devices/opin.sym} 0 -80 0 0 {name=p11 lab=t2b}
C {devices/opin.sym} 0 -60 0 0 {name=p12 lab=v1}
C {devices/opin.sym} 0 -40 0 0 {name=p13 lab=v1b}
C {devices/opin.sym} 0 -20 0 0 {name=p14 lab=v0}
C {devices/opin.sym} 0 0 0 0 {name=p15 lab=v0b}
C {devices/opin.sym} 0 20 0 0 {name=p16 lab=a1}
C {devices/opin.sym} 0 40 0 0 {name=p17 lab=a1b}
C {devices/opin.sym} 0 60 0 0 {name=p18 lab=a2}
C {devices/opin.sym} 0 80 0 0 {name=p19 lab=a2b}
C {devices/opin.sym} 0 100 0 0 {name=p20 lab=rs}
C {devices/opin.sym} 0 120 0 0 {name=p21 lab=rsb}
