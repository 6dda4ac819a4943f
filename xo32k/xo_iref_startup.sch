v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_iref_startup: start-up currents, VREG and IBT sinks and the A1 seed} 300 -60 0 0 0.4 0.4 {}
N 300 40 700 40 {}
N 700 40 700 760 {}
N 700 760 780 760 {}
N 300 100 620 100 {}
N 620 100 620 130 {}
N 300 160 480 160 {}
N 480 160 580 160 {}
N 480 160 480 960 {}
N 480 960 500 960 {}
N 620 160 630 160 {}
N 630 160 630 120 {}
N 620 190 620 250 {}
N 580 280 560 280 {}
N 620 280 630 280 {}
N 630 280 630 240 {}
N 620 310 620 370 {}
N 580 400 560 400 {}
N 620 400 630 400 {}
N 630 400 630 360 {}
N 620 430 620 490 {}
N 580 520 560 520 {}
N 620 520 630 520 {}
N 630 520 630 480 {}
N 620 550 620 610 {}
N 580 640 560 640 {}
N 620 640 630 640 {}
N 630 640 630 600 {}
N 620 670 620 730 {}
N 580 760 560 760 {}
N 620 760 630 760 {}
N 630 760 630 790 {}
N 630 790 620 790 {}
N 560 280 560 780 {}
N 620 790 620 820 {}
N 540 930 540 900 {}
N 540 900 1000 900 {}
N 540 990 540 1020 {}
N 540 960 550 960 {}
N 550 960 550 990 {}
N 550 990 540 990 {}
N 820 130 820 90 {}
N 820 160 830 160 {}
N 830 160 830 130 {}
N 830 130 820 130 {}
N 780 160 760 160 {}
N 820 190 820 250 {}
N 820 280 830 280 {}
N 830 280 830 250 {}
N 830 250 820 250 {}
N 780 280 760 280 {}
N 820 310 820 370 {}
N 820 400 830 400 {}
N 830 400 830 370 {}
N 830 370 820 370 {}
N 780 400 760 400 {}
N 820 430 820 490 {}
N 820 520 830 520 {}
N 830 520 830 490 {}
N 830 490 820 490 {}
N 780 520 760 520 {}
N 820 550 820 610 {}
N 820 640 830 640 {}
N 830 640 830 610 {}
N 830 610 820 610 {}
N 780 640 760 640 {}
N 760 160 760 660 {}
N 820 670 820 730 {}
N 820 760 830 760 {}
N 830 760 830 720 {}
N 820 790 820 820 {}
N 820 820 1000 820 {}
C {ipin.sym} 300 40 0 0 {name=p1 lab=DONE}
C {iopin.sym} 300 100 0 1 {name=p2 lab=VREG}
C {ipin.sym} 300 160 0 0 {name=p3 lab=STARTUP}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 160 0 0 {name=MSR
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 630 120 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 280 0 0 {name=MSR1
l=200u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} 620 220 0 0 {name=l5 sig_type=std_logic lab=SUR0}
C {lab_pin.sym} 630 240 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MSR2
l=200u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} 620 340 0 0 {name=l7 sig_type=std_logic lab=SUR1}
C {lab_pin.sym} 630 360 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 0 0 {name=MSR3
l=200u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} 620 460 0 0 {name=l9 sig_type=std_logic lab=SUR2}
C {lab_pin.sym} 630 480 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 640 0 0 {name=MSR4
l=200u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} 620 580 0 0 {name=l11 sig_type=std_logic lab=SUR3}
C {lab_pin.sym} 630 600 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 760 0 0 {name=MSR5
l=200u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} 620 700 0 0 {name=l13 sig_type=std_logic lab=SUR4}
C {lab_pin.sym} 560 780 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 820 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 960 0 0 {name=MSUT
l=40u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {iopin.sym} 1000 900 0 0 {name=p16 lab=IBT}
C {lab_pin.sym} 540 1020 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 160 0 0 {name=MSD1
l=200u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 90 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 820 220 0 0 {name=l19 sig_type=std_logic lab=SD1}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 280 0 0 {name=MSD2
l=200u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_wire.sym} 820 340 0 0 {name=l20 sig_type=std_logic lab=SD2}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MSD3
l=200u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_wire.sym} 820 460 0 0 {name=l21 sig_type=std_logic lab=SD3}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 520 0 0 {name=MSD4
l=200u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_wire.sym} 820 580 0 0 {name=l22 sig_type=std_logic lab=SD4}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 640 0 0 {name=MSD5
l=200u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_wire.sym} 820 700 0 0 {name=l23 sig_type=std_logic lab=SEED}
C {lab_pin.sym} 760 660 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 760 0 0 {name=MSS
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 830 720 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {opin.sym} 1000 820 0 0 {name=p26 lab=TAIL1}
C {iopin.sym} 300 1080 0 1 {name=p27 lab=VDD}
C {iopin.sym} 300 1120 0 1 {name=p28 lab=VSS}
