v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_slicer_inv
lv inverter} 100 -130 0 0 0.3 0.3 {}
C {iopin.sym} -100 -140 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 140 0 1 {name=p2 lab=VSS}
C {ipin.sym} -100 0 0 0 {name=p3 lab=A}
C {opin.sym} 200 0 0 0 {name=p4 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -60 0 0 {name=MP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 60 0 0 {name=MN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -100 -140 80 -140 {}
N 80 -140 80 -90 {}
N 80 -90 80 -60 {}
N -100 140 80 140 {}
N 80 140 80 90 {}
N 80 90 80 60 {}
N 80 -30 80 0 {}
N 80 0 80 30 {}
N 80 0 200 0 {}
N -100 0 20 0 {}
N 20 0 20 -60 {}
N 20 -60 40 -60 {}
N 20 0 20 60 {}
N 20 60 40 60 {}
