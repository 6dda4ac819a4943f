v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 60 {fill=false}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=X dir=inout}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IBT dir=inout}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ARM dir=in}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=out}
T {X} -55 -27 0 0 0.2 0.2 {}
T {IBT} -55 13 0 0 0.2 0.2 {}
T {ARM} -55 33 0 0 0.2 0.2 {}
T {OUT} 55 -27 0 1 0.2 0.2 {}
T {@name} 5 -82 0 0 0.2 0.2 {}
T {@symname} 0 -56 0 0 0.18 0.18 {hcenter=true}
