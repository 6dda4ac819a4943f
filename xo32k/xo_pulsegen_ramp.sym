v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 7 40 -80 40 -60 {}
B 5 37.5 -82.5 42.5 -77.5 {name=VDD dir=inout}
T {VDD} 45 -57 0 0 0.2 0.2 {}
L 7 40 60 40 80 {}
B 5 37.5 77.5 42.5 82.5 {name=VSS dir=inout}
T {VSS} 45 43 0 0 0.2 0.2 {}
L 7 -40 -80 -40 -60 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=IBP dir=in}
T {IBP} -35 -57 0 0 0.2 0.2 {}
L 7 -40 60 -40 80 {}
B 5 -42.5 77.5 -37.5 82.5 {name=RUNB dir=in}
T {RUNB} -35 43 0 0 0.2 0.2 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=CPW dir=out}
T {CPW} 75 -6 0 1 0.2 0.2 {}
T {ramp} 0 -16 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -80 0 0 0.25 0.25 {}
T {@symname} 0 8 0 0 0.2 0.2 {hcenter=true}
