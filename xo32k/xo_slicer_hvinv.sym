v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
A 4 25 0 5 0 360 {}
L 4 -40 0 -20 0 {}
L 4 30 0 40 0 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
T {@name} 5 -38 0 0 0.2 0.2 {}
T {@symname} 5 24 0 0 0.15 0.15 {}
T {hv} -17 -6 0 0 0.15 0.15 {}
