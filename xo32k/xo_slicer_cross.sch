v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_slicer_cross: crossing comparator} 400 -230 0 0 0.3 0.3 {}
T {lv PMOS pair into hv sinks} 10 -130 0 0 0.2 0.2 {}
T {second pair on the trip nodes} 680 -120 0 0 0.2 0.2 {}
C {iopin.sym} 0 -240 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 240 0 1 {name=p2 lab=VSS}
C {iopin.sym} 240 -170 0 1 {name=p3 lab=IBT}
C {ipin.sym} 140 -40 0 0 {name=p4 lab=XI}
C {ipin.sym} 380 -40 0 0 {name=p5 lab=XO}
C {ipin.sym} 140 80 0 0 {name=p6 lab=VBN}
C {opin.sym} 1000 -140 0 0 {name=p7 lab=XU}
C {opin.sym} 1000 -80 0 0 {name=p8 lab=XD}
N 0 -240 320 -240 {}
N 0 240 870 240 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -170 0 0 {name=MTT
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 320 -240 320 -200 {}
N 320 -200 320 -170 {}
N 240 -170 280 -170 {}
N 320 -140 320 -100 {}
N 220 -100 460 -100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -40 0 0 {name=MP1
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -40 0 0 {name=MP2
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 -100 220 -70 {}
N 220 -70 220 -40 {}
N 460 -100 460 -70 {}
N 460 -70 460 -40 {}
N 140 -40 180 -40 {}
N 380 -40 420 -40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 80 0 0 {name=MS1
l=20u
w=2.75u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 80 0 0 {name=MS2
l=20u
w=2.75u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 -10 220 50 {}
N 460 -10 460 50 {}
N 220 80 220 110 {}
N 220 110 220 240 {}
N 460 80 460 110 {}
N 460 110 460 240 {}
N 140 80 180 80 {}
C {lab_pin.sym} 420 80 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 40 0 0 {name=MN6
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 40 0 0 {name=MN5
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 170 0 0 {name=MT2
l=5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 40 620 40 {}
N 220 20 560 20 {}
N 560 20 560 -60 {}
N 560 -60 780 -60 {}
N 780 -60 780 40 {}
N 780 40 820 40 {}
N 660 10 660 -140 {}
N 660 -140 1000 -140 {}
N 860 10 860 -80 {}
N 860 -80 1000 -80 {}
N 660 70 660 110 {}
N 860 70 860 110 {}
N 660 110 760 110 {}
N 760 110 860 110 {}
N 760 140 760 110 {}
N 660 40 670 40 {}
N 670 40 670 240 {}
N 860 40 870 40 {}
N 870 40 870 240 {}
N 760 170 760 200 {}
N 760 200 760 240 {}
C {lab_pin.sym} 720 170 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 400 -100 0 0 {name=l11 sig_type=std_logic lab=SC}
C {lab_wire.sym} 300 20 0 0 {name=l12 sig_type=std_logic lab=D1}
C {lab_wire.sym} 560 40 0 0 {name=l13 sig_type=std_logic lab=D2}
C {lab_wire.sym} 740 110 0 0 {name=l14 sig_type=std_logic lab=SC2}
