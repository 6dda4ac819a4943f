v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 0 -120 0 -140 {}
L 4 0 120 0 140 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=LAD4 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=VTAP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=LAD2 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=VREF dir=out}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 4 0 0 0.25 0.25 {hcenter=true}
T {VDD} 0 -116 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 104 0 0 0.2 0.2 {hcenter=true}
T {LAD4} 75 -67 0 1 0.2 0.2 {}
T {VTAP} 75 -27 0 1 0.2 0.2 {}
T {LAD2} 75 13 0 1 0.2 0.2 {}
T {VREF} 75 53 0 1 0.2 0.2 {}
