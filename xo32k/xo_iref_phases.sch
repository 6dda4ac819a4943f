v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_iref_phases: non-overlapping phases P1 and P2 from CLK4K} 60 -20 0 0 0.4 0.4 {}
N 60 220 140 220 {}
N 140 220 140 160 {}
N 140 160 200 160 {}
N 140 220 140 340 {}
N 140 340 420 340 {}
N 280 160 340 160 {}
N 340 160 340 140 {}
N 340 140 420 140 {}
N 340 140 340 80 {}
N 340 80 700 80 {}
N 540 160 580 160 {}
N 580 160 700 160 {}
N 580 160 580 210 {}
N 580 210 400 210 {}
N 400 210 400 300 {}
N 400 300 420 300 {}
N 540 320 560 320 {}
N 560 320 700 320 {}
N 560 320 560 270 {}
N 560 270 380 270 {}
N 380 270 380 180 {}
N 380 180 420 180 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 240 160 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 480 160 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 480 320 2 1 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {ipin.sym} 60 220 0 0 {name=p1 lab=CLK4K}
C {opin.sym} 700 80 0 0 {name=p2 lab=CLKB}
C {opin.sym} 700 160 0 0 {name=p3 lab=P1}
C {opin.sym} 700 320 0 0 {name=p4 lab=P2}
C {iopin.sym} 60 420 0 1 {name=p5 lab=VDD}
C {iopin.sym} 60 460 0 1 {name=p6 lab=VSS}
