v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 320 {}
L 4 60 320 -60 320 {}
L 4 -60 320 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 4 -80 0 -60 0 {}
T {VDD} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=clk_in dir=in}
L 4 -80 40 -60 40 {}
T {clk_in} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=cal dir=in}
L 4 -80 60 -60 60 {}
T {cal} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=rst_int dir=in}
L 4 -80 80 -60 80 {}
T {rst_int} -55 75 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=bs dir=in}
L 4 -80 100 -60 100 {}
T {bs} -55 95 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=phi1 dir=out}
L 4 80 0 60 0 {}
T {phi1} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=phi2 dir=out}
L 4 80 20 60 20 {}
T {phi2} 55 15 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=t1 dir=out}
L 4 80 40 60 40 {}
T {t1} 55 35 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=t1b dir=out}
L 4 80 60 60 60 {}
T {t1b} 55 55 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=t2 dir=out}
L 4 80 80 60 80 {}
T {t2} 55 75 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=t2b dir=out}
L 4 80 100 60 100 {}
T {t2b} 55 95 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=v1 dir=out}
L 4 80 120 60 120 {}
T {v1} 55 115 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=v1b dir=out}
L 4 80 140 60 140 {}
T {v1b} 55 135 0 1 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=v0 dir=out}
L 4 80 160 60 160 {}
T {v0} 55 155 0 1 0.15 0.15 {}
B 5 77.5 177.5 82.5 182.5 {name=v0b dir=out}
L 4 80 180 60 180 {}
T {v0b} 55 175 0 1 0.15 0.15 {}
B 5 77.5 197.5 82.5 202.5 {name=a1 dir=out}
L 4 80 200 60 200 {}
T {a1} 55 195 0 1 0.15 0.15 {}
B 5 77.5 217.5 82.5 222.5 {name=a1b dir=out}
L 4 80 220 60 220 {}
T {a1b} 55 215 0 1 0.15 0.15 {}
B 5 77.5 237.5 82.5 242.5 {name=a2 dir=out}
L 4 80 240 60 240 {}
T {a2} 55 235 0 1 0.15 0.15 {}
B 5 77.5 257.5 82.5 262.5 {name=a2b dir=out}
L 4 80 260 60 260 {}
T {a2b} 55 255 0 1 0.15 0.15 {}
B 5 77.5 277.5 82.5 282.5 {name=rs dir=out}
L 4 80 280 60 280 {}
T {rs} 55 275 0 1 0.15 0.15 {}
B 5 77.5 297.5 82.5 302.5 {name=rsb dir=out}
L 4 80 300 60 300 {}
T {rsb} 55 295 0 1 0.15 0.15 {}
T {@symname} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 325 0 0 0.2 0.2 {hcenter=true}
