v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_slicer_ramp
steering cascode, ramp and reset} 400 -190 0 0 0.3 0.3 {}
T {MC is kept narrow: each time it turns on, its gate
charge goes into VCAS, and only IREF pulls it back} 400 -110 0 0 0.2 0.2 {}
C {iopin.sym} 0 -200 0 1 {name=p1 lab=VDD}
C {ipin.sym} 0 -40 0 0 {name=p2 lab=EN}
C {ipin.sym} 0 80 0 0 {name=p3 lab=VCAS}
C {iopin.sym} 260 -70 0 1 {name=p4 lab=K}
C {ipin.sym} 260 120 0 0 {name=p5 lab=ENB}
C {opin.sym} 800 20 0 0 {name=p6 lab=R}
C {iopin.sym} 0 250 0 1 {name=p7 lab=VSS}
N 0 -200 330 -200 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=MGU
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=MGD
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 -200 120 -130 {}
N 120 -130 120 -100 {}
N 0 -40 60 -40 {}
N 60 -40 60 -100 {}
N 60 -100 80 -100 {}
N 60 -40 60 20 {}
N 60 20 80 20 {}
N 120 -70 120 -40 {}
N 120 -40 120 -10 {}
N 120 -40 280 -40 {}
N 0 80 120 80 {}
N 120 80 120 50 {}
N 120 20 130 20 {}
N 130 20 130 110 {}
C {lab_pin.sym} 130 110 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -40 0 0 {name=MC
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 260 -70 320 -70 {}
N 320 -40 330 -40 {}
N 330 -40 330 -200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 120 0 0 {name=MR
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=CR
model=cap_cmim
w=\{xo_cramp_side\}
l=\{xo_cramp_side\}
m=1
spiceprefix=X
}
N 320 -10 320 20 {}
N 320 20 320 90 {}
N 320 20 700 20 {}
N 700 20 800 20 {}
N 700 20 700 170 {}
N 320 120 320 150 {}
N 320 150 320 170 {}
C {lab_pin.sym} 320 170 0 0 {name=l9 sig_type=std_logic lab=VSS}
N 260 120 280 120 {}
N 700 230 700 250 {}
C {lab_pin.sym} 700 250 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 240 -40 0 0 {name=l11 sig_type=std_logic lab=G}
