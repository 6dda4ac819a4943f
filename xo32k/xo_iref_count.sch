v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_iref_count: clock-loss timers and the start-up count} 60 -60 0 0 0.4 0.4 {}
N 60 140 200 140 {}
N 200 140 800 140 {}
N 200 140 200 400 {}
N 200 400 280 400 {}
N 280 240 260 240 {}
N 260 240 260 180 {}
N 260 180 320 180 {}
N 320 210 320 180 {}
N 320 240 330 240 {}
N 330 240 330 210 {}
N 330 210 320 210 {}
N 320 270 320 320 {}
N 320 370 320 320 {}
N 320 320 680 320 {}
N 320 430 320 460 {}
N 320 400 330 400 {}
N 330 400 330 430 {}
N 330 430 320 430 {}
N 680 380 680 400 {}
N 280 640 260 640 {}
N 260 640 260 580 {}
N 260 580 320 580 {}
N 320 610 320 580 {}
N 320 640 330 640 {}
N 330 640 330 610 {}
N 330 610 320 610 {}
N 320 670 320 720 {}
N 320 770 320 720 {}
N 320 720 680 720 {}
N 320 830 320 860 {}
N 320 800 330 800 {}
N 330 800 330 830 {}
N 330 830 320 830 {}
N 680 780 680 800 {}
N 60 800 280 800 {}
N 680 320 760 320 {}
N 760 320 760 600 {}
N 760 600 800 600 {}
N 680 720 740 720 {}
N 740 720 740 640 {}
N 740 640 800 640 {}
N 60 960 780 960 {}
N 780 960 780 680 {}
N 780 680 800 680 {}
N 920 120 940 120 {}
N 940 120 940 380 {}
N 940 380 1070 380 {}
N 940 120 1330 120 {}
N 1330 120 1330 380 {}
N 1330 380 1370 380 {}
N 920 640 960 640 {}
N 960 640 960 420 {}
N 960 420 1070 420 {}
N 960 640 1350 640 {}
N 1350 640 1350 420 {}
N 1350 420 1370 420 {}
N 1070 400 1030 400 {}
N 1250 380 1280 380 {}
N 1280 380 1280 400 {}
N 1280 400 1370 400 {}
N 1250 400 1260 400 {}
N 1260 400 1260 470 {}
N 1550 380 1600 380 {}
N 1600 380 1680 380 {}
N 1600 380 1600 40 {}
N 1600 40 780 40 {}
N 780 40 780 100 {}
N 780 100 800 100 {}
N 1550 400 1580 400 {}
N 1580 400 1580 460 {}
N 1580 460 1680 460 {}
C {ipin.sym} 60 140 0 0 {name=p1 lab=CLKB}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 240 0 0 {name=MTB
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 180 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MRB
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 680 350 0 0 {name=CTB
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 320 460 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 400 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 440 320 0 0 {name=l5 sig_type=std_logic lab=TB}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 640 0 0 {name=MTA
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 580 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=MRA
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 680 750 0 0 {name=CTA
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 320 860 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 800 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 440 720 0 0 {name=l9 sig_type=std_logic lab=TA}
C {ipin.sym} 60 800 0 0 {name=p10 lab=CLK4K}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 860 120 2 1 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 860 640 2 1 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {ipin.sym} 60 960 0 0 {name=p11 lab=START}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1160 400 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1460 400 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_wire.sym} 1120 120 0 0 {name=l12 sig_type=std_logic lab=CLKC}
C {lab_wire.sym} 1120 640 0 0 {name=l13 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1030 400 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1310 400 0 0 {name=l15 sig_type=std_logic lab=COUNT}
C {lab_pin.sym} 1260 470 0 1 {name=l16 sig_type=std_logic lab=COUNTB}
C {opin.sym} 1680 380 0 0 {name=p17 lab=DONE}
C {opin.sym} 1680 460 0 0 {name=p18 lab=STARTUP}
C {iopin.sym} 60 1040 0 1 {name=p19 lab=VDD}
C {iopin.sym} 60 1080 0 1 {name=p20 lab=VSS}
