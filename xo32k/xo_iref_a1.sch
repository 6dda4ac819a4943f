v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_iref_a1: A1, PMOS pair and current-mode second stage} 60 -60 0 0 0.4 0.4 {}
N 60 40 820 40 {}
N 380 70 380 40 {}
N 380 100 370 100 {}
N 370 100 370 70 {}
N 370 70 380 70 {}
N 380 130 380 180 {}
N 820 70 820 40 {}
N 820 100 830 100 {}
N 830 100 830 70 {}
N 830 70 820 70 {}
N 420 100 780 100 {}
N 700 100 700 200 {}
N 700 200 820 200 {}
N 280 230 280 180 {}
N 280 180 480 180 {}
N 480 180 480 230 {}
N 280 260 290 260 {}
N 290 260 290 230 {}
N 290 230 280 230 {}
N 480 260 470 260 {}
N 470 260 470 230 {}
N 470 230 480 230 {}
N 60 180 280 180 {}
N 60 260 240 260 {}
N 520 260 600 260 {}
N 280 290 280 390 {}
N 240 420 220 420 {}
N 220 420 220 340 {}
N 220 340 280 340 {}
N 280 450 280 480 {}
N 280 420 290 420 {}
N 290 420 290 450 {}
N 290 450 280 450 {}
N 480 290 480 390 {}
N 480 450 480 480 {}
N 480 420 470 420 {}
N 470 420 470 450 {}
N 470 450 480 450 {}
N 520 420 780 420 {}
N 480 340 550 340 {}
N 550 340 550 420 {}
N 820 450 820 480 {}
N 820 420 830 420 {}
N 830 420 830 450 {}
N 830 450 820 450 {}
N 820 130 820 390 {}
N 820 260 900 260 {}
N 60 480 820 480 {}
C {iopin.sym} 60 40 0 1 {name=p1 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 1 {name=MT1
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=MPD
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 260 0 0 {name=MA1A
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 260 0 1 {name=MA1B
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {iopin.sym} 60 180 0 1 {name=p2 lab=TAIL1}
C {ipin.sym} 60 260 0 0 {name=p3 lab=VREF}
C {ipin.sym} 600 260 0 1 {name=p4 lab=VREG}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 420 0 0 {name=MXB
l=20u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} 280 370 0 0 {name=l5 sig_type=std_logic lab=XB}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 420 0 1 {name=MX
l=20u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 420 0 0 {name=MCS
l=20u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} 650 420 0 0 {name=l6 sig_type=std_logic lab=X1}
C {opin.sym} 900 260 0 0 {name=p7 lab=PG}
C {iopin.sym} 60 480 0 1 {name=p8 lab=VSS}
