v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_iref_ladder: VREF ladder of five equal hv PMOS diodes} 60 -20 0 0 0.4 0.4 {}
N 220 130 220 80 {}
N 220 190 220 240 {}
N 180 160 160 160 {}
N 160 160 160 240 {}
N 160 240 220 240 {}
N 220 160 230 160 {}
N 230 160 230 130 {}
N 230 130 220 130 {}
N 220 290 220 240 {}
N 220 350 220 400 {}
N 180 320 160 320 {}
N 160 320 160 400 {}
N 160 400 220 400 {}
N 220 320 230 320 {}
N 230 320 230 290 {}
N 230 290 220 290 {}
N 220 450 220 400 {}
N 220 510 220 560 {}
N 180 480 160 480 {}
N 160 480 160 560 {}
N 160 560 220 560 {}
N 220 480 230 480 {}
N 230 480 230 450 {}
N 230 450 220 450 {}
N 220 610 220 560 {}
N 220 670 220 720 {}
N 180 640 160 640 {}
N 160 640 160 720 {}
N 160 720 220 720 {}
N 220 640 230 640 {}
N 230 640 230 610 {}
N 230 610 220 610 {}
N 220 770 220 720 {}
N 220 830 220 880 {}
N 180 800 160 800 {}
N 160 800 160 880 {}
N 220 800 230 800 {}
N 230 800 230 770 {}
N 230 770 220 770 {}
N 100 80 220 80 {}
N 100 880 220 880 {}
N 220 240 600 240 {}
N 600 240 700 240 {}
N 600 300 600 320 {}
N 220 400 600 400 {}
N 600 400 700 400 {}
N 600 460 600 480 {}
N 220 560 600 560 {}
N 600 560 700 560 {}
N 600 620 600 640 {}
N 220 720 600 720 {}
N 600 720 700 720 {}
N 600 780 600 800 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 160 0 0 {name=ML5
l=2u
w=120u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 320 0 0 {name=ML4
l=2u
w=120u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 480 0 0 {name=ML3
l=2u
w=120u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 640 0 0 {name=ML2
l=2u
w=120u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=ML1
l=2u
w=120u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {iopin.sym} 100 80 0 1 {name=p1 lab=VDD}
C {iopin.sym} 100 880 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 270 0 0 {name=CLAD4
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 320 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {opin.sym} 700 240 0 0 {name=p4 lab=LAD4}
C {sg13g2_pr/cap_cmim.sym} 600 430 0 0 {name=CTAP
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 480 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {opin.sym} 700 400 0 0 {name=p6 lab=VTAP}
C {sg13g2_pr/cap_cmim.sym} 600 590 0 0 {name=CLAD2
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 640 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {opin.sym} 700 560 0 0 {name=p8 lab=LAD2}
C {sg13g2_pr/cap_cmim.sym} 600 750 0 0 {name=CREF
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 800 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {opin.sym} 700 720 0 0 {name=p10 lab=VREF}
