v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -80 0 -100 {}
L 4 -100 -20 -120 -20 {}
L 4 -100 20 -120 20 {}
L 4 0 80 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VREG dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=P1 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=P2 dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 4 0 0 0.25 0.25 {hcenter=true}
T {VREG} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {P1} -95 -27 0 0 0.2 0.2 {}
T {P2} -95 13 0 0 0.2 0.2 {}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
