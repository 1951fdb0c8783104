v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lt_bias: placeholder, ports only; the block is being designed.} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p1 lab=VSS}
C {devices/opin.sym} 0 -260 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} 0 -240 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} 0 -220 0 0 {name=p4 lab=vcm}
C {devices/opin.sym} 0 -200 0 0 {name=p5 lab=vcm_s}
