v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Letherm leaf sheet: one instance of each leaf, so that one hierarchical netlist
carries every leaf subcircuit with its parameters (build/xschem/letherm_leaves.spice).
It is never simulated as a circuit; decks instantiate the leaves by name.} 0 -400 0 0 0.3 0.3 {}
C {lt_bias.sym} 200 -200 0 0 {name=x0}
C {lt_bjt.sym} 500 -200 0 0 {name=x1}
C {lt_ota.sym} 800 -200 0 0 {name=x2}
C {lt_tg.sym} 1100 -200 0 0 {name=x3 Wn=0.42 Wp=1 L=0.15}
C {lt_caps.sym} 1400 -200 0 0 {name=x4}
C {lt_comp.sym} 1700 -200 0 0 {name=x5}
C {lt_phases.sym} 2000 -200 0 0 {name=x6}
