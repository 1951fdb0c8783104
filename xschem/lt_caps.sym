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
L 4 60 -20 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=cv_t dir=in}
L 4 -80 0 -60 0 {}
T {cv_t} -55 -5 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=cv_b dir=out}
L 4 80 0 60 0 {}
T {cv_b} 55 -5 0 1 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ca_t dir=in}
L 4 -80 20 -60 20 {}
T {ca_t} -55 15 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=ca_b dir=out}
L 4 80 20 60 20 {}
T {ca_b} 55 15 0 1 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ci_t dir=in}
L 4 -80 40 -60 40 {}
T {ci_t} -55 35 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=ci_b dir=out}
L 4 80 40 60 40 {}
T {ci_b} 55 35 0 1 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
L 4 -80 60 -60 60 {}
T {VSS} -55 55 0 0 0.15 0.15 {}
T {@symname} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
