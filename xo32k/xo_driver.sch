v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_driver, drawn by xo32k/draw_pulsegen.py} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=XI}
C {iopin.sym} -200 40 0 0 {name=p2 lab=XO}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDDL}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
C {ipin.sym} -200 160 0 0 {name=p5 lab=GP}
C {ipin.sym} -200 200 0 0 {name=p6 lab=GV}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MU1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MU1_D lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l_MU1_G lab=GP}
C {lab_pin.sym} 20 30 0 0 {name=l_MU1_S lab=XI}
C {lab_pin.sym} 20 0 0 0 {name=l_MU1_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=MD2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l_MD2_D lab=XO}
C {lab_pin.sym} 340 0 0 0 {name=l_MD2_G lab=GP}
C {lab_pin.sym} 380 30 0 0 {name=l_MD2_S lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l_MD2_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MU2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l_MU2_D lab=VDDL}
C {lab_pin.sym} 700 0 0 0 {name=l_MU2_G lab=GV}
C {lab_pin.sym} 740 30 0 0 {name=l_MU2_S lab=XO}
C {lab_pin.sym} 740 0 0 0 {name=l_MU2_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MD1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l_MD1_D lab=XI}
C {lab_pin.sym} 1060 0 0 0 {name=l_MD1_G lab=GV}
C {lab_pin.sym} 1100 30 0 0 {name=l_MD1_S lab=VSS}
C {lab_pin.sym} 1100 0 0 0 {name=l_MD1_B lab=VSS}
