v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_iref_a2: A2, holds D2 on VREG} 60 -60 0 0 0.4 0.4 {}
N 60 40 420 40 {}
N 420 70 420 40 {}
N 420 100 430 100 {}
N 430 100 430 70 {}
N 430 70 420 70 {}
N 60 100 380 100 {}
N 420 130 420 180 {}
N 300 230 300 180 {}
N 300 180 540 180 {}
N 540 180 540 230 {}
N 300 260 310 260 {}
N 310 260 310 230 {}
N 310 230 300 230 {}
N 540 260 530 260 {}
N 530 260 530 230 {}
N 530 230 540 230 {}
N 60 260 260 260 {}
N 580 260 660 260 {}
N 300 290 300 390 {}
N 540 290 540 390 {}
N 340 420 500 420 {}
N 300 340 370 340 {}
N 370 340 370 420 {}
N 300 450 300 480 {}
N 540 450 540 480 {}
N 300 420 290 420 {}
N 290 420 290 450 {}
N 290 450 300 450 {}
N 540 420 550 420 {}
N 550 420 550 450 {}
N 550 450 540 450 {}
N 60 480 540 480 {}
N 540 340 700 340 {}
C {iopin.sym} 60 40 0 1 {name=p1 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=MT2
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {ipin.sym} 60 100 0 0 {name=p2 lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 260 0 0 {name=MA2A
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 260 0 1 {name=MA2B
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_wire.sym} 480 180 0 0 {name=l3 sig_type=std_logic lab=TAIL2}
C {ipin.sym} 60 260 0 0 {name=p4 lab=D2}
C {ipin.sym} 660 260 0 1 {name=p5 lab=VREG}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 420 0 1 {name=MA2C
l=10u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 420 0 0 {name=MA2D
l=10u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} 440 420 0 0 {name=l6 sig_type=std_logic lab=A2M}
C {iopin.sym} 60 480 0 1 {name=p7 lab=VSS}
C {opin.sym} 700 340 0 0 {name=p8 lab=NB}
