v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_pulsegen_comparator} 60 -250 0 0 0.4 0.4 {}
T {pair with mirror load} 480 -230 0 0 0.3 0.3 {}
T {tail and bias} 100 140 0 0 0.3 0.3 {}
T {regeneration} 1160 -280 0 0 0.3 0.3 {}
N 40 -420 1120 -420 {}
N 260 -370 260 -420 {}
N 460 -370 460 -420 {}
N 680 -370 680 -420 {}
N 900 -370 900 -420 {}
N 1100 -370 1100 -420 {}
N 260 -340 280 -340 {}
N 280 -340 280 -420 {}
N 460 -340 440 -340 {}
N 440 -340 440 -420 {}
N 680 -340 700 -340 {}
N 700 -340 700 -420 {}
N 900 -340 920 -340 {}
N 920 -340 920 -420 {}
N 1100 -340 1120 -340 {}
N 1120 -340 1120 -420 {}
N 40 -340 220 -340 {}
N 500 -340 640 -340 {}
N 540 -340 540 -280 {}
N 540 -280 460 -280 {}
N 260 -310 260 -280 {}
N 260 -280 460 -280 {}
N 460 -310 460 -170 {}
N 680 -310 680 -170 {}
N 900 -310 900 -130 {}
N 680 -240 900 -240 {}
N 900 -240 1020 -240 {}
N 1020 -240 1020 -340 {}
N 1020 -340 1060 -340 {}
N 860 -340 820 -340 {}
N 40 -140 420 -140 {}
N 720 -140 800 -140 {}
N 460 -140 680 -140 {}
N 460 -110 460 -80 {}
N 460 -80 680 -80 {}
N 680 -80 680 -110 {}
N 550 -50 550 -80 {}
N 510 -20 480 -20 {}
N 550 10 550 70 {}
N 550 130 550 220 {}
N 550 -20 570 -20 {}
N 570 -20 570 220 {}
N 550 100 570 100 {}
N 40 -20 300 -20 {}
N 340 -50 340 -70 {}
N 340 -70 380 -70 {}
N 340 -20 360 -20 {}
N 360 -20 360 -70 {}
N 340 10 340 70 {}
N 380 100 510 100 {}
N 420 100 420 40 {}
N 420 40 340 40 {}
N 340 130 340 220 {}
N 340 100 320 100 {}
N 320 100 320 220 {}
N 40 220 1300 220 {}
N 940 -100 1100 -100 {}
N 900 -70 900 -10 {}
N 900 50 900 220 {}
N 900 -100 820 -100 {}
N 820 -100 820 220 {}
N 900 20 820 20 {}
N 940 20 960 20 {}
N 1100 -310 1100 70 {}
N 1100 -200 1380 -200 {}
N 1100 130 1100 220 {}
N 1100 100 1120 100 {}
N 1120 100 1120 220 {}
N 1060 100 1040 100 {}
N 1300 70 1300 40 {}
N 1300 40 1100 40 {}
N 1300 130 1300 220 {}
N 1300 100 1280 100 {}
N 1280 100 1280 220 {}
N 1340 100 1380 100 {}
C {iopin.sym} 40 -420 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 220 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 -20 0 0 {name=p3 lab=IBP}
C {ipin.sym} 800 -140 0 1 {name=p4 lab=CPW}
C {ipin.sym} 40 -140 0 0 {name=p5 lab=VTAP}
C {ipin.sym} 40 -340 0 0 {name=p6 lab=RUN}
C {ipin.sym} 1380 100 0 1 {name=p7 lab=RUNB}
C {opin.sym} 1380 -200 0 0 {name=p8 lab=Z}
C {lab_pin.sym} 820 -340 0 0 {name=l1 lab=RUN}
C {lab_pin.sym} 480 -20 0 0 {name=l2 lab=RUN}
C {lab_pin.sym} 960 20 2 0 {name=l3 lab=RUN}
C {lab_pin.sym} 1040 100 0 0 {name=l4 lab=NB}
C {lab_pin.sym} 380 -70 2 0 {name=l5 lab=VDD}
C {lab_wire.sym} 550 -140 0 0 {name=l6 lab=VSS}
C {lab_wire.sym} 460 -200 0 0 {name=l7 lab=XD}
C {lab_wire.sym} 800 -240 0 0 {name=l8 lab=X}
C {lab_wire.sym} 640 -80 0 0 {name=l9 lab=TAIL}
C {lab_wire.sym} 550 40 0 0 {name=l10 lab=TD}
C {lab_wire.sym} 470 100 0 0 {name=l11 lab=NB}
C {lab_wire.sym} 900 -40 0 0 {name=l12 lab=F}
C {lab_wire.sym} 1220 -200 0 0 {name=l13 lab=Z}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -340 0 0 {name=MXDR w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -340 0 1 {name=MLD w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -340 0 0 {name=MLO w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -340 0 0 {name=MXR w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -340 0 0 {name=MP2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -140 0 0 {name=M1 w=4u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -140 0 1 {name=M2 w=4u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 530 -20 0 0 {name=MNS w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 530 100 0 0 {name=MNT w=40u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -20 0 0 {name=MTB w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 100 0 1 {name=MND w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -100 0 1 {name=MF w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 20 0 1 {name=MFE w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 100 0 0 {name=MN2 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 100 0 1 {name=MZR w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
