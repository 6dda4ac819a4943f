v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 7 0 -70 0 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
T {VDD} 5 -47 0 0 0.2 0.2 {}
L 7 0 50 0 70 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {VSS} 5 33 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ENB dir=in}
T {ENB} -75 -6 0 0 0.2 0.2 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=G dir=out}
T {G} 75 -6 0 1 0.2 0.2 {}
T {bootstrap} 0 -16 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -70 0 0 0.25 0.25 {}
T {@symname} 0 8 0 0 0.2 0.2 {hcenter=true}
