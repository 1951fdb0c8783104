v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lt_comp: latched comparator of Letherm. q = 1 when inp > inn (inp = vcm, inn = vint: bs = 1 when vint < vcm).
PMOS-input StrongARM latch: resets while clk (= phi1) is low (X/Y and both outputs pulled to VSS),
decides on clk's rise; buffers ra/rb give oa/ob equal loads whatever the latch holds (no hysteresis),
and a NAND SR latch holds q from the decision to the next one, through phi2.
PMOS input: the inputs sit at vcm = 0.55 V +- 0.25 V, too low for an NMOS pair at ss_cold (VTN ~ 0.6 V at -40 C).
Dynamic: no static bias, no static current after the decision (the losing side has no path to VSS).
Regular-VT cross-coupled NMOS: lvt starts the regeneration before the input pair has built its difference at ff_hot.
Defined start: the .nodeset below puts the SR latch in lq = 0 (q = 0) at the operating point, where ngspice
otherwise lands on the metastable point at some corners; from the first clk rise the decision sets q.
1 mV needs reltol = 1e-4 in the simulator: at the default 1e-3 the node tolerance (1.8 mV) exceeds the signal.} 0 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -600 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -300 -580 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -300 -560 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -300 -540 0 0 {name=p3 lab=inn}
C {devices/ipin.sym} -300 -520 0 0 {name=p4 lab=clk}
C {devices/opin.sym} -300 -500 0 0 {name=p5 lab=q}
T {Clock buffer: ckb = not clk drives the tail switch and the four reset switches (about 12 fF)} 0 30 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 120 0 0 {name=MPCK
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 pd=3.94
as=0.4872 ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 150 0 1 {name=l1 lab=ckb}
C {devices/lab_pin.sym} 80 90 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 40 120 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} 80 120 0 1 {name=l4 lab=VDD}
T {MPCK W=1.68 L=0.15: drives tail + 4 resets in under 0.2 ns} 0 168 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 120 0 0 {name=MNCK
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 90 0 1 {name=l5 lab=ckb}
C {devices/lab_pin.sym} 500 150 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 460 120 0 0 {name=l7 lab=clk}
C {devices/lab_pin.sym} 500 120 0 1 {name=l8 lab=VSS}
T {MNCK W=0.84 L=0.15: drives tail + 4 resets in under 0.2 ns} 420 168 0 0 0.13 0.13 {}
T {StrongARM: tail, input pair, cross-coupled pairs; inp > inn makes ob win (ob high, oa low)} 0 410 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 500 0 0 {name=MT
W=4
L=0.15
nf=1
mult=1
ad=1.16 pd=8.58
as=1.16 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 530 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 80 470 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 40 500 0 0 {name=l11 lab=ckb}
C {devices/lab_pin.sym} 80 500 0 1 {name=l12 lab=VDD}
T {MT W=4 L=0.15: tail switch, on in evaluation, off in reset; W = 4 with the pair gives 1 mV in 5.4 ns at ss_cold} 0 548 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 500 0 0 {name=M1
W=16
L=0.3
nf=1
mult=1
ad=4.64 pd=32.58
as=4.64 ps=32.58
nrd=0.01812 nrs=0.01812
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 530 0 1 {name=l13 lab=xa}
C {devices/lab_pin.sym} 500 470 0 1 {name=l14 lab=tail}
C {devices/lab_pin.sym} 460 500 0 0 {name=l15 lab=inp}
C {devices/lab_pin.sym} 500 500 0 1 {name=l16 lab=VDD}
T {M1 W=16 L=0.3: input pair: WL = 4.8 um2 each, offset sigma 3.6 mV (10 mismatch samples, tt; 6.4 mV at W = 4); L = 0.3 keeps the ss_cold decision near 5 ns; separate instances for mismatch} 420 548 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=M2
W=16
L=0.3
nf=1
mult=1
ad=4.64 pd=32.58
as=4.64 ps=32.58
nrd=0.01812 nrs=0.01812
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 530 0 1 {name=l17 lab=xb}
C {devices/lab_pin.sym} 920 470 0 1 {name=l18 lab=tail}
C {devices/lab_pin.sym} 880 500 0 0 {name=l19 lab=inn}
C {devices/lab_pin.sym} 920 500 0 1 {name=l20 lab=VDD}
T {M2 W=16 L=0.3: input pair, matched to M1} 840 548 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 500 0 0 {name=M3
W=1
L=0.15
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 530 0 1 {name=l21 lab=oa}
C {devices/lab_pin.sym} 1340 470 0 1 {name=l22 lab=xa}
C {devices/lab_pin.sym} 1300 500 0 0 {name=l23 lab=ob}
C {devices/lab_pin.sym} 1340 500 0 1 {name=l24 lab=VDD}
T {M3 W=1 L=0.15: cross-coupled PMOS: regeneration, min L for speed} 1260 548 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 500 0 0 {name=M4
W=1
L=0.15
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1760 530 0 1 {name=l25 lab=ob}
C {devices/lab_pin.sym} 1760 470 0 1 {name=l26 lab=xb}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l27 lab=oa}
C {devices/lab_pin.sym} 1760 500 0 1 {name=l28 lab=VDD}
T {M4 W=1 L=0.15: cross-coupled PMOS, matched to M3} 1680 548 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 500 0 0 {name=M5
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 470 0 1 {name=l29 lab=oa}
C {devices/lab_pin.sym} 2180 530 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 2140 500 0 0 {name=l31 lab=ob}
C {devices/lab_pin.sym} 2180 500 0 1 {name=l32 lab=VSS}
T {M5 W=0.84 L=0.15: cross-coupled NMOS: regeneration to VSS (regular VT: lvt starts regeneration too early at ff_hot and cuts the pre-gain)} 2100 548 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 760 0 0 {name=M6
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 730 0 1 {name=l33 lab=ob}
C {devices/lab_pin.sym} 80 790 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 40 760 0 0 {name=l35 lab=oa}
C {devices/lab_pin.sym} 80 760 0 1 {name=l36 lab=VSS}
T {M6 W=0.84 L=0.15: cross-coupled NMOS, matched to M5} 0 808 0 0 0.13 0.13 {}
T {Reset switches: X, Y and both outputs to VSS while clk is low (no memory from the last decision)} 0 1050 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1140 0 0 {name=M7
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 1110 0 1 {name=l37 lab=xa}
C {devices/lab_pin.sym} 80 1170 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 40 1140 0 0 {name=l39 lab=ckb}
C {devices/lab_pin.sym} 80 1140 0 1 {name=l40 lab=VSS}
T {M7 W=0.42 L=0.15: reset of X, min size: 100 ns to discharge is plenty} 0 1188 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1140 0 0 {name=M8
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 1110 0 1 {name=l41 lab=xb}
C {devices/lab_pin.sym} 500 1170 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 460 1140 0 0 {name=l43 lab=ckb}
C {devices/lab_pin.sym} 500 1140 0 1 {name=l44 lab=VSS}
T {M8 W=0.42 L=0.15: reset of Y, matched to M7} 420 1188 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1140 0 0 {name=M9
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1110 0 1 {name=l45 lab=oa}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 880 1140 0 0 {name=l47 lab=ckb}
C {devices/lab_pin.sym} 920 1140 0 1 {name=l48 lab=VSS}
T {M9 W=0.42 L=0.15: reset of oa} 840 1188 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1140 0 0 {name=M10
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 1110 0 1 {name=l49 lab=ob}
C {devices/lab_pin.sym} 1340 1170 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1300 1140 0 0 {name=l51 lab=ckb}
C {devices/lab_pin.sym} 1340 1140 0 1 {name=l52 lab=VSS}
T {M10 W=0.42 L=0.15: reset of ob, matched to M9} 1260 1188 0 0 0.13 0.13 {}
T {Output buffers of the StrongARM: equal loads on oa and ob whatever the latch holds (no hysteresis)} 0 1430 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1520 0 0 {name=MPBA
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 1550 0 1 {name=l53 lab=ra}
C {devices/lab_pin.sym} 80 1490 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 40 1520 0 0 {name=l55 lab=oa}
C {devices/lab_pin.sym} 80 1520 0 1 {name=l56 lab=VDD}
T {MPBA W=0.84 L=0.15: buffer of oa, high in reset; min size keeps oa's load small} 0 1568 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1520 0 0 {name=MNBA
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 1490 0 1 {name=l57 lab=ra}
C {devices/lab_pin.sym} 500 1550 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 460 1520 0 0 {name=l59 lab=oa}
C {devices/lab_pin.sym} 500 1520 0 1 {name=l60 lab=VSS}
T {MNBA W=0.42 L=0.15: buffer of oa, high in reset; min size keeps oa's load small} 420 1568 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1520 0 0 {name=MPBB
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1550 0 1 {name=l61 lab=rb}
C {devices/lab_pin.sym} 920 1490 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 880 1520 0 0 {name=l63 lab=ob}
C {devices/lab_pin.sym} 920 1520 0 1 {name=l64 lab=VDD}
T {MPBB W=0.84 L=0.15: buffer of ob, matched to BA} 840 1568 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1520 0 0 {name=MNBB
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 1490 0 1 {name=l65 lab=rb}
C {devices/lab_pin.sym} 1340 1550 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1300 1520 0 0 {name=l67 lab=ob}
C {devices/lab_pin.sym} 1340 1520 0 1 {name=l68 lab=VSS}
T {MNBB W=0.42 L=0.15: buffer of ob, matched to BA} 1260 1568 0 0 0.13 0.13 {}
T {SR latch (NAND, active-low inputs): rb low sets lq, ra low resets it; both high in reset = hold} 0 1810 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1900 0 0 {name=MPS1a
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 1930 0 1 {name=l69 lab=lq}
C {devices/lab_pin.sym} 80 1870 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 40 1900 0 0 {name=l71 lab=rb}
C {devices/lab_pin.sym} 80 1900 0 1 {name=l72 lab=VDD}
T {MPS1a W=0.84 L=0.15: SR latch NAND} 0 1948 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1900 0 0 {name=MPS1b
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 1930 0 1 {name=l73 lab=lq}
C {devices/lab_pin.sym} 500 1870 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 460 1900 0 0 {name=l75 lab=lqb}
C {devices/lab_pin.sym} 500 1900 0 1 {name=l76 lab=VDD}
T {MPS1b W=0.84 L=0.15: SR latch NAND} 420 1948 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1900 0 0 {name=MNS1a
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1870 0 1 {name=l77 lab=lq}
C {devices/lab_pin.sym} 920 1930 0 1 {name=l78 lab=S1_n}
C {devices/lab_pin.sym} 880 1900 0 0 {name=l79 lab=rb}
C {devices/lab_pin.sym} 920 1900 0 1 {name=l80 lab=VSS}
T {MNS1a W=0.84 L=0.15: SR latch NAND} 840 1948 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1900 0 0 {name=MNS1b
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 1870 0 1 {name=l81 lab=S1_n}
C {devices/lab_pin.sym} 1340 1930 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1300 1900 0 0 {name=l83 lab=lqb}
C {devices/lab_pin.sym} 1340 1900 0 1 {name=l84 lab=VSS}
T {MNS1b W=0.84 L=0.15: SR latch NAND} 1260 1948 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 1900 0 0 {name=MPS2a
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1760 1930 0 1 {name=l85 lab=lqb}
C {devices/lab_pin.sym} 1760 1870 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 1720 1900 0 0 {name=l87 lab=ra}
C {devices/lab_pin.sym} 1760 1900 0 1 {name=l88 lab=VDD}
T {MPS2a W=0.84 L=0.15: SR latch NAND} 1680 1948 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1900 0 0 {name=MPS2b
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 1930 0 1 {name=l89 lab=lqb}
C {devices/lab_pin.sym} 2180 1870 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 2140 1900 0 0 {name=l91 lab=lq}
C {devices/lab_pin.sym} 2180 1900 0 1 {name=l92 lab=VDD}
T {MPS2b W=0.84 L=0.15: SR latch NAND} 2100 1948 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 2160 0 0 {name=MNS2a
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 2130 0 1 {name=l93 lab=lqb}
C {devices/lab_pin.sym} 80 2190 0 1 {name=l94 lab=S2_n}
C {devices/lab_pin.sym} 40 2160 0 0 {name=l95 lab=ra}
C {devices/lab_pin.sym} 80 2160 0 1 {name=l96 lab=VSS}
T {MNS2a W=0.84 L=0.15: SR latch NAND} 0 2208 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2160 0 0 {name=MNS2b
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 2130 0 1 {name=l97 lab=S2_n}
C {devices/lab_pin.sym} 500 2190 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 460 2160 0 0 {name=l99 lab=lq}
C {devices/lab_pin.sym} 500 2160 0 1 {name=l100 lab=VSS}
T {MNS2b W=0.84 L=0.15: SR latch NAND, matched to MNS1b} 420 2208 0 0 0.13 0.13 {}
T {Output: q = lq buffered twice (q follows lq), sized for lt_phases' bit inputs and the logic (about 20 fF)} 0 2450 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 2540 0 0 {name=MPQ1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 2570 0 1 {name=l101 lab=lqn}
C {devices/lab_pin.sym} 80 2510 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 40 2540 0 0 {name=l103 lab=lq}
C {devices/lab_pin.sym} 80 2540 0 1 {name=l104 lab=VDD}
T {MPQ1 W=0.84 L=0.15: first stage; QD, a copy of it, loads lqb} 0 2588 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2540 0 0 {name=MNQ1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 2510 0 1 {name=l105 lab=lqn}
C {devices/lab_pin.sym} 500 2570 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 460 2540 0 0 {name=l107 lab=lq}
C {devices/lab_pin.sym} 500 2540 0 1 {name=l108 lab=VSS}
T {MNQ1 W=0.42 L=0.15: first stage; QD, a copy of it, loads lqb} 420 2588 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2540 0 0 {name=MPQ2
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 pd=3.94
as=0.4872 ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2570 0 1 {name=l109 lab=q}
C {devices/lab_pin.sym} 920 2510 0 1 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 880 2540 0 0 {name=l111 lab=lqn}
C {devices/lab_pin.sym} 920 2540 0 1 {name=l112 lab=VDD}
T {MPQ2 W=1.68 L=0.15: output driver, 20 fF in under 0.3 ns} 840 2588 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2540 0 0 {name=MNQ2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 2510 0 1 {name=l113 lab=q}
C {devices/lab_pin.sym} 1340 2570 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1300 2540 0 0 {name=l115 lab=lqn}
C {devices/lab_pin.sym} 1340 2540 0 1 {name=l116 lab=VSS}
T {MNQ2 W=0.84 L=0.15: output driver, 20 fF in under 0.3 ns} 1260 2588 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 2540 0 0 {name=MPQD
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1760 2570 0 1 {name=l117 lab=qdummy}
C {devices/lab_pin.sym} 1760 2510 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 1720 2540 0 0 {name=l119 lab=lqb}
C {devices/lab_pin.sym} 1760 2540 0 1 {name=l120 lab=VDD}
T {MPQD W=0.84 L=0.15: dummy load on lqb, equal to Q1 on lq} 1680 2588 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 2540 0 0 {name=MNQD
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 2510 0 1 {name=l121 lab=qdummy}
C {devices/lab_pin.sym} 2180 2570 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 2140 2540 0 0 {name=l123 lab=lqb}
C {devices/lab_pin.sym} 2180 2540 0 1 {name=l124 lab=VSS}
T {MNQD W=0.42 L=0.15: dummy load on lqb, equal to Q1 on lq} 2100 2588 0 0 0.13 0.13 {}
C {devices/code.sym} -300 -900 0 0 {name=START only_toplevel=false value=".nodeset v(lq)=0
.ic v(lq)=0"}
