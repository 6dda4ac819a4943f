v {xschem version=3.4.5 file_version=1.2}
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
L 7 60 -100 60 -80 {}
B 5 57.5 -102.5 62.5 -97.5 {name=VDD dir=inout}
T {VDD} 65 -77 0 0 0.2 0.2 {}
L 7 60 80 60 100 {}
B 5 57.5 97.5 62.5 102.5 {name=VSS dir=inout}
T {VSS} 65 63 0 0 0.2 0.2 {}
L 7 -60 -100 -60 -80 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=IBP dir=in}
T {IBP} -55 -77 0 0 0.2 0.2 {}
L 7 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=CPW dir=in}
T {CPW} -95 -46 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VTAP dir=in}
T {VTAP} -95 34 0 0 0.2 0.2 {}
L 7 -60 80 -60 100 {}
B 5 -62.5 97.5 -57.5 102.5 {name=RUNB dir=in}
T {RUNB} -75 63 0 0 0.2 0.2 {}
L 7 -20 80 -20 100 {}
B 5 -22.5 97.5 -17.5 102.5 {name=RUN dir=in}
T {RUN} -15 63 0 0 0.2 0.2 {}
L 7 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=Z dir=out}
T {Z} 95 -6 0 1 0.2 0.2 {}
T {comparator} 0 -16 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -100 0 0 0.25 0.25 {}
T {@symname} 0 8 0 0 0.2 0.2 {hcenter=true}
