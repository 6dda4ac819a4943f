v {xschem version=3.4.5 file_version=1.2}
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
L 7 -80 -120 -80 -100 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=VDD dir=inout}
T {VDD} -75 -97 0 0 0.2 0.2 {}
L 7 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {VSS} 5 83 0 0 0.2 0.2 {}
L 7 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=CLK32K dir=in}
T {CLK32K} -115 -46 0 0 0.2 0.2 {}
L 7 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=INJ dir=in}
T {INJ} -115 -6 0 0 0.2 0.2 {}
L 7 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=START dir=in}
T {START} -115 34 0 0 0.2 0.2 {}
L 7 80 -120 80 -100 {}
B 5 77.5 -122.5 82.5 -117.5 {name=Z dir=in}
T {Z} 85 -97 0 0 0.2 0.2 {}
L 7 40 -120 40 -100 {}
B 5 37.5 -122.5 42.5 -117.5 {name=RUN dir=out}
T {RUN} 45 -97 0 0 0.2 0.2 {}
L 7 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=RUNB dir=out}
T {RUNB} 5 -97 0 0 0.2 0.2 {}
L 7 120 -40 140 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=ENBP dir=out}
T {ENBP} 115 -46 0 1 0.2 0.2 {}
L 7 120 40 140 40 {}
B 5 137.5 37.5 142.5 42.5 {name=ENBV dir=out}
T {ENBV} 115 34 0 1 0.2 0.2 {}
T {sequencer} 0 -16 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -120 0 0 0.25 0.25 {}
T {@symname} 0 8 0 0 0.2 0.2 {hcenter=true}
