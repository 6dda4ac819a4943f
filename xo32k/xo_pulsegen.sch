v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_pulsegen} 60 -170 0 0 0.5 0.5 {}
T {IREF diode} 50 -300 0 0 0.3 0.3 {}
N 40 -330 240 -330 {}
N 220 -310 220 -330 {}
N 220 -280 240 -280 {}
N 240 -280 240 -330 {}
N 40 -230 700 -230 {}
N 220 -250 220 -230 {}
N 180 -280 160 -280 {}
N 160 -280 160 -230 {}
N 360 -230 360 -180 {}
N 700 -230 700 -200 {}
N 440 -180 440 -200 {}
N 440 -200 470 -200 {}
N 820 -200 820 -220 {}
N 820 -220 850 -220 {}
N 440 -20 440 0 {}
N 440 0 470 0 {}
N 820 0 820 20 {}
N 820 20 850 20 {}
N 500 -100 560 -100 {}
N 560 -100 560 -140 {}
N 560 -140 640 -140 {}
N 40 40 600 40 {}
N 600 40 600 -60 {}
N 600 -60 640 -60 {}
N 700 180 700 0 {}
N 700 80 360 80 {}
N 360 80 360 -20 {}
N 740 180 740 0 {}
N 880 -100 920 -100 {}
N 920 -100 920 120 {}
N 920 120 780 120 {}
N 780 120 780 180 {}
N 620 180 620 160 {}
N 620 160 590 160 {}
N 40 260 560 260 {}
N 40 300 560 300 {}
N 40 340 560 340 {}
N 700 420 700 500 {}
N 40 500 1040 500 {}
N 840 260 880 260 {}
N 880 260 880 220 {}
N 880 220 940 220 {}
N 840 340 880 340 {}
N 880 340 880 430 {}
N 880 430 940 430 {}
N 1140 220 1240 220 {}
N 1140 430 1240 430 {}
N 1040 150 1040 130 {}
N 1040 130 1070 130 {}
N 1040 290 1040 310 {}
N 1040 310 1070 310 {}
N 1040 360 1040 340 {}
N 1040 340 1070 340 {}
C {iopin.sym} 40 -330 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 500 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 260 0 0 {name=p3 lab=CLK32K}
C {ipin.sym} 40 300 0 0 {name=p4 lab=INJ}
C {ipin.sym} 40 340 0 0 {name=p5 lab=START}
C {iopin.sym} 40 -230 0 1 {name=p6 lab=IBP}
C {ipin.sym} 40 40 0 0 {name=p7 lab=VTAP}
C {opin.sym} 1240 220 0 0 {name=p8 lab=GP}
C {opin.sym} 1240 430 0 0 {name=p9 lab=GV}
C {lab_pin.sym} 470 -200 2 0 {name=l1 lab=VDD}
C {lab_pin.sym} 850 -220 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 470 0 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} 850 20 2 0 {name=l4 lab=VSS}
C {lab_pin.sym} 590 160 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 1070 130 2 0 {name=l6 lab=VDD}
C {lab_pin.sym} 1070 310 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 1070 340 2 0 {name=l8 lab=VDD}
C {lab_wire.sym} 600 -140 0 0 {name=l9 lab=CPW}
C {lab_wire.sym} 860 120 0 0 {name=l10 lab=Z}
C {lab_wire.sym} 540 80 0 0 {name=l11 lab=RUNB}
C {lab_wire.sym} 740 140 0 0 {name=l12 lab=RUN}
C {lab_wire.sym} 920 220 0 0 {name=l13 lab=ENBP}
C {lab_wire.sym} 920 430 0 0 {name=l14 lab=ENBV}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -280 0 0 {name=MB0 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {xo_pulsegen_ramp.sym} 400 -100 0 0 {name=xramp}
C {xo_pulsegen_comparator.sym} 760 -100 0 0 {name=xcomparator}
C {xo_pulsegen_sequencer.sym} 700 300 0 0 {name=xsequencer}
C {xo_pulsegen_bootstrap.sym} 1040 220 0 0 {name=xbootstrap_p}
C {xo_pulsegen_bootstrap.sym} 1040 430 0 0 {name=xbootstrap_v}
