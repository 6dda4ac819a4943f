v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_iref: switched-capacitor current reference} 60 80 0 0 0.5 0.5 {}
T {VREF ladder} 220 220 0 0 0.3 0.3 {}
T {A1} 620 360 0 0 0.3 0.3 {}
T {Mirror M1, M2 and VREG} 1220 280 0 0 0.3 0.3 {}
T {A2 and the NMOS outputs} 2440 480 0 0 0.3 0.3 {}
T {Start-up count and currents} 140 740 0 0 0.3 0.3 {}
T {Phases and switched capacitor} 140 1120 0 0 0.3 0.3 {}
N 300 280 300 260 {}
N 300 560 300 580 {}
N 400 360 460 360 {}
N 400 400 480 400 {}
N 400 440 460 440 {}
N 400 480 620 480 {}
N 740 420 740 400 {}
N 740 620 740 640 {}
N 1340 450 1340 420 {}
N 1340 480 1350 480 {}
N 1350 480 1350 450 {}
N 1350 450 1340 450 {}
N 1740 450 1740 420 {}
N 1740 480 1750 480 {}
N 1750 480 1750 450 {}
N 1750 450 1740 450 {}
N 860 480 1300 480 {}
N 1200 480 1200 360 {}
N 1200 360 1660 360 {}
N 1660 360 1660 480 {}
N 1660 480 1700 480 {}
N 1260 530 1260 480 {}
N 860 560 900 560 {}
N 900 560 900 640 {}
N 900 640 1340 640 {}
N 1260 590 1260 640 {}
N 1340 510 1340 1200 {}
N 1340 1070 1220 1070 {}
N 1220 1130 1220 1150 {}
N 1740 510 1740 580 {}
N 1740 580 2380 580 {}
N 1860 580 1860 800 {}
N 1860 800 1920 800 {}
N 1340 840 1920 840 {}
N 1920 880 1880 880 {}
N 2040 740 2040 720 {}
N 2040 940 2040 960 {}
N 2380 580 2380 810 {}
N 2160 840 2340 840 {}
N 2260 670 2260 580 {}
N 2260 730 2260 840 {}
N 2300 840 2300 940 {}
N 2300 940 2900 940 {}
N 2380 870 2380 900 {}
N 2380 840 2390 840 {}
N 2390 840 2390 870 {}
N 2390 870 2380 870 {}
N 2580 870 2580 900 {}
N 2580 840 2590 840 {}
N 2590 840 2590 870 {}
N 2590 870 2580 870 {}
N 2780 870 2780 900 {}
N 2780 840 2790 840 {}
N 2790 840 2790 870 {}
N 2790 870 2780 870 {}
N 2980 870 2980 900 {}
N 2980 840 2990 840 {}
N 2990 840 2990 870 {}
N 2990 870 2980 870 {}
N 2500 940 2500 840 {}
N 2500 840 2540 840 {}
N 2700 940 2700 840 {}
N 2700 840 2740 840 {}
N 2900 940 2900 840 {}
N 2900 840 2940 840 {}
N 2580 810 2580 740 {}
N 2580 740 2640 740 {}
N 2780 810 2780 740 {}
N 2780 740 2840 740 {}
N 2980 810 2980 740 {}
N 2980 740 3040 740 {}
N 40 860 180 860 {}
N 420 880 620 880 {}
N 420 920 620 920 {}
N 300 800 300 780 {}
N 300 1000 300 1020 {}
N 740 800 740 780 {}
N 740 1000 740 1020 {}
N 860 860 940 860 {}
N 940 860 940 700 {}
N 940 700 580 700 {}
N 580 700 580 560 {}
N 580 560 620 560 {}
N 860 900 1340 900 {}
N 860 940 900 940 {}
N 40 1280 100 1280 {}
N 100 1280 180 1280 {}
N 100 1280 100 900 {}
N 100 900 180 900 {}
N 420 1240 460 1240 {}
N 460 1240 460 1080 {}
N 460 1080 140 1080 {}
N 140 1080 140 940 {}
N 140 940 180 940 {}
N 420 1280 1220 1280 {}
N 420 1320 1220 1320 {}
N 300 1180 300 1160 {}
N 300 1380 300 1400 {}
N 1340 1400 1340 1420 {}
C {iopin.sym} 60 180 0 1 {name=p1 lab=VDD}
C {iopin.sym} 60 220 0 1 {name=p2 lab=VSS}
C {xo_iref_ladder.sym} 300 420 0 0 {name=xladder}
C {lab_pin.sym} 300 260 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 580 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 360 0 1 {name=l5 sig_type=std_logic lab=LAD4}
C {opin.sym} 480 400 0 0 {name=p6 lab=VTAP}
C {lab_pin.sym} 460 440 0 1 {name=l7 sig_type=std_logic lab=LAD2}
C {xo_iref_a1.sym} 740 520 0 0 {name=xa1}
C {lab_wire.sym} 520 480 0 0 {name=l8 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 740 400 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 640 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 480 0 0 {name=M1
l=20u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 480 0 0 {name=M2
l=20u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1340 420 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 420 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 960 480 0 0 {name=l13 sig_type=std_logic lab=PG}
C {sg13g2_pr/cap_cmim.sym} 1260 560 0 0 {name=CD
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {lab_wire.sym} 1000 640 0 0 {name=l14 sig_type=std_logic lab=VREG}
C {sg13g2_pr/cap_cmim.sym} 1220 1100 0 0 {name=CREG
model=cap_cmim
w=21u
l=21u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1220 1150 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {xo_iref_a2.sym} 2040 840 0 0 {name=xa2}
C {lab_wire.sym} 1980 580 0 0 {name=l16 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1880 880 0 0 {name=l17 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2040 720 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2040 960 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 840 0 0 {name=MN0
l=20u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} 2200 840 0 0 {name=l20 sig_type=std_logic lab=NB}
C {sg13g2_pr/cap_cmim.sym} 2260 700 2 1 {name=CC2
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 840 0 0 {name=MNS
l=20u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 840 0 0 {name=MNT
l=20u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 840 0 0 {name=MNP
l=20u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2380 900 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 900 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 900 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 900 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {iopin.sym} 2640 740 0 0 {name=p25 lab=IBS}
C {iopin.sym} 2840 740 0 0 {name=p26 lab=IBT}
C {iopin.sym} 3040 740 0 0 {name=p27 lab=IBP}
C {xo_iref_count.sym} 300 900 0 0 {name=xcount}
C {xo_iref_startup.sym} 740 900 0 0 {name=xstartup}
C {ipin.sym} 40 860 0 0 {name=p28 lab=START}
C {lab_wire.sym} 520 880 0 0 {name=l29 sig_type=std_logic lab=DONE}
C {lab_wire.sym} 520 920 0 0 {name=l30 sig_type=std_logic lab=STARTUP}
C {lab_pin.sym} 300 780 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1020 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 780 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 1020 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 760 700 0 0 {name=l35 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 900 940 0 1 {name=l36 sig_type=std_logic lab=IBT}
C {xo_iref_phases.sym} 300 1280 0 0 {name=xphases}
C {xo_iref_sc.sym} 1340 1300 0 0 {name=xsc}
C {ipin.sym} 40 1280 0 0 {name=p37 lab=CLK4K}
C {lab_wire.sym} 300 1080 0 0 {name=l38 sig_type=std_logic lab=CLKB}
C {lab_wire.sym} 760 1280 0 0 {name=l39 sig_type=std_logic lab=P1}
C {lab_wire.sym} 760 1320 0 0 {name=l40 sig_type=std_logic lab=P2}
C {lab_pin.sym} 300 1160 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1400 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 1420 0 1 {name=l43 sig_type=std_logic lab=VSS}
