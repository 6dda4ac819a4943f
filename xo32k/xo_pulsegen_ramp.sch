v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_pulsegen_ramp} 420 -240 0 0 0.4 0.4 {}
T {kp mirror} 80 -230 0 0 0.3 0.3 {}
T {switch and reset} 60 -110 0 0 0.3 0.3 {}
N 40 -260 340 -260 {}
N 320 -210 320 -260 {}
N 320 -180 340 -180 {}
N 340 -260 340 -80 {}
N 320 -80 340 -80 {}
N 40 -180 280 -180 {}
N 320 -150 320 -110 {}
N 320 -50 320 10 {}
N 320 -20 700 -20 {}
N 320 70 320 120 {}
N 320 40 340 40 {}
N 340 40 340 120 {}
N 600 10 600 -20 {}
N 600 70 600 120 {}
N 40 120 600 120 {}
N 40 0 240 0 {}
N 240 -80 240 40 {}
N 240 -80 280 -80 {}
N 240 40 280 40 {}
C {iopin.sym} 40 -260 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 120 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 -180 0 0 {name=p3 lab=IBP}
C {ipin.sym} 40 0 0 0 {name=p4 lab=RUNB}
C {opin.sym} 700 -20 0 0 {name=p5 lab=CPW}
C {lab_wire.sym} 320 -130 0 0 {name=l1 lab=KD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -180 0 0 {name=MK w=\{xo_kp*0.5*1e-6\} l=20u ng=\{xo_kp\} m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -80 0 0 {name=MSK w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 40 0 0 {name=MCR w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 40 0 1 {name=CPW model=cap_cmim w=\{xo_cpw_side\} l=\{xo_cpw_side\} m=1 spiceprefix=X}
