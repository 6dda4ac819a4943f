v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_slicer_latch
NOR latch} 30 -240 0 0 0.3 0.3 {}
T {xq pulls down harder on R than xqb on S,
so that the latch never rests at its midpoint} 0 190 0 0 0.2 0.2 {}
C {iopin.sym} 0 -240 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 250 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 -120 0 0 {name=p3 lab=R}
C {ipin.sym} 0 80 0 0 {name=p4 lab=S}
C {opin.sym} 420 -100 0 0 {name=p5 lab=Q}
C {opin.sym} 420 100 0 0 {name=p6 lab=QB}
C {xo_slicer_nor2_wide.sym} 200 -100 0 0 {name=xq}
C {xo_slicer_nor2.sym} 200 100 0 0 {name=xqb}
C {lab_pin.sym} 180 -150 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -50 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 50 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 150 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 0 -120 140 -120 {}
N 0 80 140 80 {}
N 260 -100 300 -100 {}
N 300 -100 420 -100 {}
N 300 -100 300 170 {}
N 300 170 120 170 {}
N 120 170 120 120 {}
N 120 120 140 120 {}
N 260 100 280 100 {}
N 280 100 420 100 {}
N 280 100 280 -30 {}
N 280 -30 120 -30 {}
N 120 -30 120 -80 {}
N 120 -80 140 -80 {}
