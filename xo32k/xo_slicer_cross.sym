v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -80 80 80 {fill=false}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=XI dir=in}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=XO dir=in}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=IBT dir=inout}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VBN dir=in}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=XD dir=out}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=XU dir=out}
T {XI} -75 -47 0 0 0.2 0.2 {}
T {XO} -75 -27 0 0 0.2 0.2 {}
T {IBT} -75 13 0 0 0.2 0.2 {}
T {VBN} -75 33 0 0 0.2 0.2 {}
T {XD} 75 -47 0 1 0.2 0.2 {}
T {XU} 75 33 0 1 0.2 0.2 {}
T {@name} 5 -102 0 0 0.2 0.2 {}
T {@symname} 0 -76 0 0 0.18 0.18 {hcenter=true}
