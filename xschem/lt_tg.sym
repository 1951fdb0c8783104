v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname Wn=@Wn Wp=@Wp L=@L"
template="name=x1 Wn=0.42 Wp=1 L=0.15"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=en dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=enb dir=in}
B 5 -42.5 -42.5 -37.5 -37.5 {name=VDD dir=inout}
B 5 37.5 37.5 42.5 42.5 {name=VSS dir=inout}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} 0 -55 0 0 0.2 0.2 {}
