v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_slicer_nor2
lv NOR} 160 -210 0 0 0.3 0.3 {}
C {iopin.sym} -60 -220 0 1 {name=p1 lab=VDD}
C {iopin.sym} -60 140 0 1 {name=p2 lab=VSS}
C {ipin.sym} -60 -140 0 0 {name=p3 lab=A}
C {ipin.sym} -60 -50 0 0 {name=p4 lab=B}
C {opin.sym} 380 0 0 0 {name=p5 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -140 0 0 {name=MPA
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -50 0 0 {name=MPB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MNB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 60 0 0 {name=MNA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -60 -220 130 -220 {}
N 120 -220 120 -170 {}
N 120 -170 120 -140 {}
N 120 -110 120 -80 {}
N 120 -50 130 -50 {}
N 130 -50 130 -220 {}
N -60 140 300 140 {}
N 120 140 120 90 {}
N 120 90 120 60 {}
N 300 140 300 90 {}
N 300 90 300 60 {}
N 120 -20 120 0 {}
N 120 0 120 30 {}
N 120 0 300 0 {}
N 300 0 300 30 {}
N 300 0 380 0 {}
N -60 -140 80 -140 {}
N 40 -140 40 110 {}
N 40 110 240 110 {}
N 240 110 240 60 {}
N 240 60 260 60 {}
N -60 -50 80 -50 {}
N 60 -50 60 60 {}
N 60 60 80 60 {}
