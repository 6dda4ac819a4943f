v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_driver} 110 -260 0 0 0.5 0.5 {}
T {XI leg} 110 -130 0 0 0.4 0.4 {}
T {XO leg} 110 140 0 0 0.4 0.4 {}
N 100 -280 420 -280 {}
N 420 -280 420 -230 {}
N 100 -200 380 -200 {}
N 260 -200 260 240 {}
N 260 240 380 240 {}
N 420 -200 500 -200 {}
N 420 -170 420 -110 {}
N 420 -140 560 -140 {}
N 380 -80 340 -80 {}
N 340 -80 340 120 {}
N 340 120 380 120 {}
N 100 20 340 20 {}
N 420 -50 420 -20 {}
N 420 -20 480 -20 {}
N 420 -80 480 -80 {}
N 480 -80 480 -20 {}
N 420 90 420 40 {}
N 420 40 480 40 {}
N 420 120 500 120 {}
N 420 150 420 210 {}
N 420 180 560 180 {}
N 420 270 420 320 {}
N 100 320 480 320 {}
N 420 240 480 240 {}
N 480 240 480 320 {}
C {iopin.sym} 560 -140 0 0 {name=p1 lab=XI}
C {iopin.sym} 560 180 0 0 {name=p2 lab=XO}
C {iopin.sym} 100 -280 0 1 {name=p3 lab=VDDL}
C {iopin.sym} 100 320 0 1 {name=p4 lab=VSS}
C {ipin.sym} 100 -200 0 0 {name=p5 lab=GP}
C {ipin.sym} 100 20 0 0 {name=p6 lab=GV}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MU1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -80 0 0 {name=MD1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 120 0 0 {name=MU2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 240 0 0 {name=MD2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -200 2 0 {name=l1 lab=VSS}
C {lab_pin.sym} 480 -20 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} 480 40 2 0 {name=l3 lab=VDDL}
C {lab_pin.sym} 500 120 2 0 {name=l4 lab=VSS}
