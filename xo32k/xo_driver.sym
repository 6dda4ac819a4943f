v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 60 0 {}
L 4 60 0 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 0 {}
T {@symname} 0 105 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -20 0 0 0.25 0.25 {hcenter=true}
L 7 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=XI dir=inout}
T {XI} 55 14 0 1 0.2 0.2 {}
L 7 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=XO dir=inout}
T {XO} 55 34 0 1 0.2 0.2 {}
L 7 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=VDDL dir=inout}
T {VDDL} 55 54 0 1 0.2 0.2 {}
L 7 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
T {VSS} 55 74 0 1 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=GP dir=in}
T {GP} -55 14 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=GV dir=in}
T {GV} -55 34 0 0 0.2 0.2 {}
