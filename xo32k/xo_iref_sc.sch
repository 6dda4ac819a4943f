v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_iref_sc: CSC switched between VREG and VSS, with dummy switches} 60 -40 0 0 0.4 0.4 {}
N 100 100 500 100 {}
N 300 560 600 560 {}
N 100 600 1000 600 {}
N 260 170 260 100 {}
N 260 230 260 250 {}
N 260 250 380 250 {}
N 380 250 380 100 {}
N 260 200 270 200 {}
N 270 200 270 160 {}
N 220 200 200 200 {}
N 200 200 200 600 {}
N 500 170 500 100 {}
N 500 230 500 320 {}
N 500 200 510 200 {}
N 510 200 510 160 {}
N 460 200 440 200 {}
N 440 200 440 560 {}
N 500 320 1160 320 {}
N 660 390 660 320 {}
N 660 450 660 470 {}
N 660 470 780 470 {}
N 780 470 780 320 {}
N 660 420 670 420 {}
N 670 420 670 380 {}
N 620 420 600 420 {}
N 600 420 600 560 {}
N 860 390 860 320 {}
N 860 450 860 470 {}
N 860 470 980 470 {}
N 980 470 980 320 {}
N 860 420 870 420 {}
N 870 420 870 380 {}
N 820 420 800 420 {}
N 800 420 800 600 {}
N 1060 390 1060 320 {}
N 1060 450 1060 500 {}
N 1060 420 1070 420 {}
N 1070 420 1070 450 {}
N 1070 450 1060 450 {}
N 1020 420 1000 420 {}
N 1000 420 1000 600 {}
N 1160 260 1160 240 {}
C {iopin.sym} 100 100 0 1 {name=p1 lab=VREG}
C {ipin.sym} 300 560 0 0 {name=p2 lab=P1}
C {ipin.sym} 100 600 0 0 {name=p3 lab=P2}
C {iopin.sym} 100 680 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MS1A
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 270 160 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=MS1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 510 160 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 580 320 0 0 {name=l7 sig_type=std_logic lab=VCAP}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 420 0 0 {name=MS2A
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 670 380 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 420 0 0 {name=MS1B
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 870 380 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 420 0 0 {name=MS2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 500 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1160 290 2 0 {name=CSC
model=cap_cmim
w=\{xo_csc_side\}
l=\{xo_csc_side\}
m=1
spiceprefix=X
}
C {lab_pin.sym} 1160 240 0 1 {name=l11 sig_type=std_logic lab=VSS}
