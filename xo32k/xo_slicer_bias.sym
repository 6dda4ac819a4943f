v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -40 60 40 {fill=false}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IBT dir=inout}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VBN dir=out}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=VCAS dir=out}
T {IBT} -55 -7 0 0 0.2 0.2 {}
T {VBN} 55 -27 0 1 0.2 0.2 {}
T {VCAS} 55 13 0 1 0.2 0.2 {}
T {@name} 5 -62 0 0 0.2 0.2 {}
T {@symname} 0 -36 0 0 0.18 0.18 {hcenter=true}
