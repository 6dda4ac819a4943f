v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 320 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} -60 -75 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VSS dir=inout}
L 4 -120 40 -100 40 {}
T {VSS} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=XI dir=in}
L 4 -120 80 -100 80 {}
T {XI} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=XO dir=in}
L 4 -120 120 -100 120 {}
T {XO} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=VTAP dir=in}
L 4 -120 160 -100 160 {}
T {VTAP} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=IBS dir=inout}
L 4 -120 200 -100 200 {}
T {IBS} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=IBT dir=inout}
L 4 -120 240 -100 240 {}
T {IBT} -95 234 0 0 0.15 0.15 {}
B 5 -122.5 277.5 -117.5 282.5 {name=CLK32K dir=out}
L 4 -120 280 -100 280 {}
T {CLK32K} -95 274 0 0 0.15 0.15 {}
