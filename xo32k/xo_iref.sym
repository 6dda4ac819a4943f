v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 120 -80 140 -80 {}
L 4 120 -40 140 -40 {}
L 4 120 0 140 0 {}
L 4 120 40 140 40 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VDD dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VSS dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=START dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=CLK4K dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=VTAP dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=IBS dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=IBT dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=IBP dir=inout}
T {@symname} 0 -90 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 70 0 0 0.2 0.2 {hcenter=true}
T {VDD} -115 -87 0 0 0.2 0.2 {}
T {VSS} -115 -47 0 0 0.2 0.2 {}
T {START} -115 -7 0 0 0.2 0.2 {}
T {CLK4K} -115 33 0 0 0.2 0.2 {}
T {VTAP} 115 -87 0 1 0.2 0.2 {}
T {IBS} 115 -47 0 1 0.2 0.2 {}
T {IBT} 115 -7 0 1 0.2 0.2 {}
T {IBP} 115 33 0 1 0.2 0.2 {}
