v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_slicer_trip
trip node X with its
regenerative pull-down} 10 90 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 220 0 1 {name=p2 lab=VSS}
C {iopin.sym} 40 -110 0 1 {name=p3 lab=IBT}
C {ipin.sym} 260 -110 0 0 {name=p4 lab=ARM}
C {iopin.sym} 0 -40 0 1 {name=p5 lab=X}
C {opin.sym} 840 -20 0 0 {name=p6 lab=OUT}
N 0 -200 720 -200 {}
N 0 220 720 220 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -110 0 0 {name=ML
l=6u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -110 0 0 {name=MR
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 120 -200 120 -140 {}
N 120 -140 120 -110 {}
N 40 -110 80 -110 {}
N 340 -200 340 -140 {}
N 340 -140 340 -110 {}
N 260 -110 300 -110 {}
N 0 -40 120 -40 {}
N 120 -80 120 -40 {}
N 120 -40 340 -40 {}
N 340 -80 340 10 {}
N 340 -60 460 -60 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 40 0 1 {name=MF
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 130 0 1 {name=ME
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 70 340 100 {}
N 340 130 340 160 {}
N 340 160 340 220 {}
N 340 40 330 40 {}
N 330 40 330 190 {}
N 330 190 340 190 {}
C {lab_pin.sym} 380 130 2 0 {name=l7 sig_type=std_logic lab=ARM}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -110 0 0 {name=MPH
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 40 0 0 {name=MNH
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 -110 460 40 {}
N 500 -200 500 -140 {}
N 500 -140 500 -110 {}
N 500 40 500 70 {}
N 500 70 500 220 {}
N 500 -80 500 10 {}
N 500 -40 440 -40 {}
N 440 -40 440 40 {}
N 440 40 380 40 {}
C {xo_slicer_hvinv.sym} 600 -20 0 0 {name=xb}
C {xo_slicer_inv.sym} 720 -20 0 0 {name=xo}
N 500 -20 560 -20 {}
N 640 -20 680 -20 {}
N 760 -20 840 -20 {}
N 600 -200 600 -60 {}
N 600 20 600 220 {}
N 720 -200 720 -60 {}
N 720 20 720 220 {}
C {lab_wire.sym} 550 -20 0 0 {name=l8 sig_type=std_logic lab=y}
C {lab_wire.sym} 670 -20 0 0 {name=l9 sig_type=std_logic lab=b}
