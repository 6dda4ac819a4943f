v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_pulsegen_sequencer} 60 -360 0 0 0.4 0.4 {}
T {PP} 500 -60 0 0 0.3 0.3 {}
T {ARM} 840 -60 0 0 0.3 0.3 {}
T {PV} 1360 -60 0 0 0.3 0.3 {}
T {reset} 260 160 0 0 0.3 0.3 {}
T {gate enables and RUN} 1580 130 0 0 0.3 0.3 {}
N 40 -260 1040 -260 {}
N 200 -260 200 -140 {}
N 200 -140 240 -140 {}
N 1040 -260 1040 -140 {}
N 1040 -140 1080 -140 {}
N 40 -100 240 -100 {}
N 360 -120 430 -120 {}
N 430 -100 410 -100 {}
N 610 -120 630 -120 {}
N 630 -120 630 -200 {}
N 630 -200 1600 -200 {}
N 610 -100 680 -100 {}
N 680 -100 680 -120 {}
N 680 -120 770 -120 {}
N 770 -100 750 -100 {}
N 950 -100 1080 -100 {}
N 1200 -120 1290 -120 {}
N 1290 -100 1270 -100 {}
N 1470 -120 1520 -120 {}
N 1520 -120 1520 180 {}
N 1520 180 630 180 {}
N 630 180 630 60 {}
N 630 60 650 60 {}
N 650 20 620 20 {}
N 770 40 770 -80 {}
N 40 100 240 100 {}
N 40 140 240 140 {}
N 360 120 1290 120 {}
N 430 120 430 -80 {}
N 1290 120 1290 -80 {}
N 1560 -200 1560 -80 {}
N 1560 -80 1580 -80 {}
N 1520 -40 1580 -40 {}
N 1520 80 1600 80 {}
N 1680 -200 1900 -200 {}
N 1680 80 1900 80 {}
N 1700 -60 1760 -60 {}
N 1720 -60 1720 0 {}
N 1720 0 1900 0 {}
N 1840 -60 1900 -60 {}
C {iopin.sym} 40 -320 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 220 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 -260 0 0 {name=p3 lab=CLK32K}
C {ipin.sym} 40 -100 0 0 {name=p4 lab=INJ}
C {ipin.sym} 40 140 0 0 {name=p5 lab=START}
C {ipin.sym} 40 100 0 0 {name=p6 lab=Z}
C {opin.sym} 1900 0 0 0 {name=p7 lab=RUN}
C {opin.sym} 1900 -60 0 0 {name=p8 lab=RUNB}
C {opin.sym} 1900 -200 0 0 {name=p9 lab=ENBP}
C {opin.sym} 1900 80 0 0 {name=p10 lab=ENBV}
C {lab_pin.sym} 410 -100 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 750 -100 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 1270 -100 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 620 20 0 0 {name=l4 lab=START}
C {noconn.sym} 950 -120 0 1 {name=l5}
C {noconn.sym} 1470 -100 0 1 {name=l6}
C {lab_wire.sym} 400 -120 0 0 {name=l7 lab=CLKP}
C {lab_wire.sym} 1250 -120 0 0 {name=l8 lab=CLKV}
C {lab_wire.sym} 730 -120 0 0 {name=l9 lab=PPB}
C {lab_wire.sym} 1020 -100 0 0 {name=l10 lab=ARMB}
C {lab_wire.sym} 1000 -200 0 0 {name=l11 lab=PP}
C {lab_wire.sym} 1100 180 0 0 {name=l12 lab=PV}
C {lab_wire.sym} 1000 120 0 0 {name=l13 lab=RSTB}
C {lab_wire.sym} 770 -20 0 0 {name=l14 lab=ARMR}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 -120 0 0 {name=XCLKP VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 520 -100 0 0 {name=XPP VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 860 -100 0 0 {name=XARM VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1140 -120 0 0 {name=XCLKV VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1380 -100 0 0 {name=XPV VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 710 40 2 1 {name=XARMR VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 300 120 0 0 {name=XRST VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1640 -200 0 0 {name=XENP VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1640 -60 0 0 {name=XRUN VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 -60 0 0 {name=XRUNB VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1640 80 0 0 {name=XENV VDD=VDD VSS=VSS prefix=sg13g2_}
