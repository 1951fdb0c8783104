v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lt_caps: placeholder, ports only; the block is being designed.} 0 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -300 0 0 {name=p0 lab=cv_t}
C {devices/opin.sym} 0 -280 0 0 {name=p1 lab=cv_b}
C {devices/ipin.sym} 0 -260 0 0 {name=p2 lab=ca_t}
C {devices/opin.sym} 0 -240 0 0 {name=p3 lab=ca_b}
C {devices/ipin.sym} 0 -220 0 0 {name=p4 lab=ci_t}
C {devices/opin.sym} 0 -200 0 0 {name=p5 lab=ci_b}
C {devices/iopin.sym} 0 -180 0 0 {name=p6 lab=VSS}
