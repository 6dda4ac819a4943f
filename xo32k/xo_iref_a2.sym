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
L 4 0 80 0 100 {}
L 4 -100 -40 -120 -40 {}
L 4 -100 0 -120 0 {}
L 4 -100 40 -120 40 {}
L 4 100 0 120 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=D2 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=VREG dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=PG dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=NB dir=out}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 4 0 0 0.25 0.25 {hcenter=true}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {D2} -95 -47 0 0 0.2 0.2 {}
T {VREG} -95 -7 0 0 0.2 0.2 {}
T {PG} -95 33 0 0 0.2 0.2 {}
T {NB} 95 -7 0 1 0.2 0.2 {}
