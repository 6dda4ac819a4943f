v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_pulsegen_bootstrap} 60 -220 0 0 0.4 0.4 {}
T {precharge} 480 -250 0 0 0.3 0.3 {}
T {boost capacitor} 160 -140 0 0 0.3 0.3 {}
T {gate driver on BT} 630 60 0 0 0.3 0.3 {}
N 40 -260 420 -260 {}
N 420 -260 420 -230 {}
N 420 -200 350 -200 {}
N 350 -200 350 -150 {}
N 420 -170 420 -150 {}
N 300 -150 580 -150 {}
N 300 -120 300 -150 {}
N 560 -130 560 -150 {}
N 560 -100 580 -100 {}
N 580 -100 580 -150 {}
N 560 -70 560 -10 {}
N 560 -40 760 -40 {}
N 660 -40 660 -200 {}
N 660 -200 460 -200 {}
N 40 20 520 20 {}
N 480 -100 480 20 {}
N 480 -100 520 -100 {}
N 100 20 100 -40 {}
N 100 -40 140 -40 {}
N 220 -40 300 -40 {}
N 300 -40 300 -60 {}
N 40 100 580 100 {}
N 560 50 560 100 {}
N 560 20 580 20 {}
N 580 20 580 100 {}
C {iopin.sym} 40 -260 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 100 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 20 0 0 {name=p3 lab=ENB}
C {opin.sym} 760 -40 0 0 {name=p4 lab=G}
C {lab_wire.sym} 500 -150 0 0 {name=l1 lab=BT}
C {lab_wire.sym} 260 -40 0 0 {name=l2 lab=BB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 180 -40 0 0 {name=XBB VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/cap_cmim.sym} 300 -90 0 0 {name=CB model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -200 2 0 {name=MPC w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -100 0 0 {name=MS w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 20 0 0 {name=MPD w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
