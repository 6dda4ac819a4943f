v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_slicer_rampcmp
ramp against VTAP} 640 -150 0 0 0.3 0.3 {}
T {MK holds the sources at VDD while the
tail is off. Left floating, they kept
Newton from an operating point.} 640 10 0 0 0.2 0.2 {}
C {iopin.sym} 0 -260 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} 140 -60 0 0 {name=p3 lab=R}
C {ipin.sym} 460 -60 0 0 {name=p4 lab=VTAP}
C {ipin.sym} 360 90 0 0 {name=p5 lab=EN}
C {ipin.sym} 360 180 0 0 {name=p6 lab=VBN}
C {iopin.sym} 900 -200 0 0 {name=p7 lab=X}
N 0 300 550 300 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -60 0 0 {name=MR
l=0.6u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -60 0 0 {name=MT
l=0.6u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 140 -60 180 -60 {}
N 460 -60 500 -60 {}
N 220 -90 220 -200 {}
N 220 -200 900 -200 {}
N 540 -90 540 -110 {}
C {lab_pin.sym} 540 -110 0 0 {name=l8 sig_type=std_logic lab=VDD}
N 220 -30 220 0 {}
N 220 0 540 0 {}
N 540 0 540 -30 {}
N 220 -60 230 -60 {}
N 230 -60 230 300 {}
N 540 -60 550 -60 {}
N 550 -60 550 300 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -120 0 0 {name=MK
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 340 -150 340 -170 {}
C {lab_pin.sym} 340 -170 0 0 {name=l9 sig_type=std_logic lab=VDD}
N 340 -150 340 -120 {}
N 340 -90 340 0 {}
C {lab_pin.sym} 300 -120 0 0 {name=l10 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 90 0 0 {name=MW
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 180 0 0 {name=MS
l=5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 440 0 440 60 {}
N 440 120 440 150 {}
N 440 90 450 90 {}
N 450 90 450 180 {}
N 450 180 440 180 {}
N 440 180 440 210 {}
N 440 210 440 300 {}
N 360 90 400 90 {}
N 360 180 400 180 {}
C {lab_wire.sym} 300 0 0 0 {name=l11 sig_type=std_logic lab=s}
