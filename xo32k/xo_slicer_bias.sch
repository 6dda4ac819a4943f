v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_slicer_bias
VBN and VCAS from IBT} 460 -190 0 0 0.3 0.3 {}
T {MCB is long, so that K
works 80 mV or more below
VDD at ss_cold} 520 -110 0 0 0.2 0.2 {}
C {iopin.sym} 0 -200 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 200 0 1 {name=p2 lab=VSS}
C {iopin.sym} 0 -40 0 1 {name=p3 lab=IBT}
C {opin.sym} 1100 130 0 0 {name=p4 lab=VBN}
C {opin.sym} 1100 -20 0 0 {name=p5 lab=VCAS}
N 0 -200 420 -200 {}
N 0 200 260 200 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -100 0 1 {name=MBT
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -100 0 0 {name=MBNP
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 120 -200 120 -130 {}
N 120 -130 120 -100 {}
N 0 -40 120 -40 {}
N 120 -70 120 -40 {}
N 120 -40 180 -40 {}
N 180 -40 180 -100 {}
N 160 -100 220 -100 {}
N 260 -200 260 -130 {}
N 260 -130 260 -100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 40 0 1 {name=MBN
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 260 -70 260 10 {}
N 260 40 260 70 {}
N 260 70 260 200 {}
N 300 40 380 40 {}
N 320 40 320 -20 {}
N 320 -20 260 -20 {}
N 340 40 340 130 {}
N 340 130 1100 130 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 40 0 0 {name=MCBN
l=5u
w=0.25u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MCB
l=160u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1000 40 0 0 {name=CV
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X
}
N 420 -200 420 -130 {}
N 420 -130 420 -100 {}
N 380 -100 360 -100 {}
N 360 -100 360 -50 {}
N 360 -50 420 -50 {}
N 420 -70 420 10 {}
N 420 40 420 70 {}
N 420 70 420 90 {}
C {lab_pin.sym} 420 90 0 0 {name=l6 sig_type=std_logic lab=VSS}
N 420 -20 1000 -20 {}
N 1000 -20 1000 10 {}
N 1000 -20 1100 -20 {}
N 1000 70 1000 90 {}
C {lab_pin.sym} 1000 90 0 0 {name=l7 sig_type=std_logic lab=VSS}
