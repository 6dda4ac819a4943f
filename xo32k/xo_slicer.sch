v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_slicer: crossing comparator, steered ramps and CLK32K latch} 60 -560 0 0 0.5 0.5 {}
T {bias} 160 -460 0 0 0.3 0.3 {}
T {crossing comparator} 430 -460 0 0 0.3 0.3 {}
T {crossing trips, DEC latch} 770 -460 0 0 0.3 0.3 {}
T {arming, ramp enables} 1260 -460 0 0 0.3 0.3 {}
T {ramps, ramp source} 1720 -460 0 0 0.3 0.3 {}
T {ramp comparators, trips} 2080 -460 0 0 0.3 0.3 {}
T {CLK32K latch} 2520 -460 0 0 0.3 0.3 {}
C {iopin.sym} 0 -520 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 -480 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 -40 0 0 {name=p3 lab=XI}
C {ipin.sym} 0 -20 0 0 {name=p4 lab=XO}
C {ipin.sym} 0 60 0 0 {name=p5 lab=VTAP}
C {iopin.sym} 0 140 0 1 {name=p6 lab=IBT}
C {iopin.sym} 2200 100 0 0 {name=p7 lab=IBS}
C {opin.sym} 2920 20 0 0 {name=p8 lab=CLK32K}
C {xo_slicer_bias.sym} 250 140 0 0 {name=xbias}
C {lab_pin.sym} 250 80 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 250 200 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 0 140 100 140 {}
N 100 140 170 140 {}
N 100 140 100 20 {}
N 100 20 450 20 {}
N 330 120 400 120 {}
N 400 120 400 40 {}
N 400 40 450 40 {}
C {lab_wire.sym} 380 120 0 0 {name=l11 sig_type=std_logic lab=VBN}
N 330 160 380 160 {}
C {lab_pin.sym} 380 160 2 0 {name=l12 sig_type=std_logic lab=VCAS}
C {xo_slicer_cross.sym} 550 0 0 0 {name=xcross}
C {lab_pin.sym} 550 -100 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 550 100 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 0 -40 450 -40 {}
N 0 -20 450 -20 {}
N 650 -40 680 -40 {}
N 680 -40 680 -200 {}
N 680 -200 770 -200 {}
C {lab_wire.sym} 740 -200 0 0 {name=l15 sig_type=std_logic lab=XD}
N 650 40 680 40 {}
N 680 40 680 200 {}
N 680 200 770 200 {}
C {lab_wire.sym} 740 200 0 0 {name=l16 sig_type=std_logic lab=XU}
C {xo_slicer_trip.sym} 850 -180 0 0 {name=xtripd}
C {lab_pin.sym} 850 -260 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 850 -100 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 -160 0 0 {name=l19 sig_type=std_logic lab=IBT}
C {lab_pin.sym} 770 -140 0 0 {name=l20 sig_type=std_logic lab=ARMD}
C {xo_slicer_trip.sym} 850 220 0 0 {name=xtripu}
C {lab_pin.sym} 850 140 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 850 300 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 240 0 0 {name=l23 sig_type=std_logic lab=IBT}
C {lab_pin.sym} 770 260 0 0 {name=l24 sig_type=std_logic lab=ARMU}
C {xo_slicer_latch.sym} 1100 0 0 0 {name=xdec}
C {lab_pin.sym} 1100 -60 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 60 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 930 -200 980 -200 {}
N 980 -200 980 -20 {}
N 980 -20 1020 -20 {}
C {lab_wire.sym} 960 -200 0 0 {name=l27 sig_type=std_logic lab=DN}
N 930 200 980 200 {}
N 980 200 980 20 {}
N 980 20 1020 20 {}
C {lab_wire.sym} 960 200 0 0 {name=l28 sig_type=std_logic lab=UP}
N 1180 -20 1220 -20 {}
N 1220 -20 1220 -200 {}
N 1220 -200 1260 -200 {}
N 1260 -200 1340 -200 {}
C {lab_wire.sym} 1320 -200 0 0 {name=l29 sig_type=std_logic lab=DEC}
N 1180 20 1220 20 {}
N 1220 20 1220 200 {}
N 1220 200 1260 200 {}
N 1260 200 1340 200 {}
C {lab_wire.sym} 1320 200 0 0 {name=l30 sig_type=std_logic lab=DECB}
N 1260 -200 1260 -380 {}
N 1260 -380 1280 -380 {}
C {xo_slicer_inv.sym} 1320 -380 0 0 {name=xarmd1}
C {xo_slicer_inv.sym} 1460 -380 0 0 {name=xarmd2}
N 1360 -380 1420 -380 {}
C {lab_wire.sym} 1410 -380 0 0 {name=l31 sig_type=std_logic lab=armd_b}
N 1500 -380 1540 -380 {}
C {lab_pin.sym} 1540 -380 2 0 {name=l32 sig_type=std_logic lab=ARMD}
N 1260 200 1260 380 {}
N 1260 380 1280 380 {}
C {xo_slicer_inv.sym} 1320 380 0 0 {name=xarmu1}
C {xo_slicer_inv.sym} 1460 380 0 0 {name=xarmu2}
N 1360 380 1420 380 {}
C {lab_wire.sym} 1410 380 0 0 {name=l33 sig_type=std_logic lab=armu_b}
N 1500 380 1540 380 {}
C {lab_pin.sym} 1540 380 2 0 {name=l34 sig_type=std_logic lab=ARMU}
C {lab_pin.sym} 1320 -420 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -340 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 340 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 420 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 -420 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -340 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 340 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 420 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {xo_slicer_nor2.sym} 1400 -180 0 0 {name=xgaten}
C {lab_pin.sym} 1380 -230 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -130 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 -160 0 0 {name=l45 sig_type=std_logic lab=TN}
N 1460 -180 1520 -180 {}
N 1520 -180 1720 -180 {}
C {lab_wire.sym} 1700 -180 0 0 {name=l46 sig_type=std_logic lab=ENN}
N 1520 -180 1520 -100 {}
N 1520 -100 1560 -100 {}
C {xo_slicer_inv.sym} 1600 -100 0 0 {name=xennb}
C {lab_pin.sym} 1600 -140 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 -60 0 0 {name=l48 sig_type=std_logic lab=VSS}
N 1640 -100 1650 -100 {}
N 1650 -100 1650 -160 {}
N 1650 -160 1720 -160 {}
C {lab_wire.sym} 1700 -160 0 0 {name=l49 sig_type=std_logic lab=ENNB}
C {xo_slicer_nor2.sym} 1400 220 0 0 {name=xgatep}
C {lab_pin.sym} 1380 170 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 270 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 240 0 0 {name=l52 sig_type=std_logic lab=TP}
N 1460 220 1520 220 {}
N 1520 220 1720 220 {}
C {lab_wire.sym} 1700 220 0 0 {name=l53 sig_type=std_logic lab=ENP}
N 1520 220 1520 300 {}
N 1520 300 1560 300 {}
C {xo_slicer_inv.sym} 1600 300 0 0 {name=xenpb}
C {lab_pin.sym} 1600 260 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 340 0 0 {name=l55 sig_type=std_logic lab=VSS}
N 1640 300 1650 300 {}
N 1650 300 1650 240 {}
N 1650 240 1720 240 {}
C {lab_wire.sym} 1700 240 0 0 {name=l56 sig_type=std_logic lab=ENPB}
C {xo_slicer_ramp.sym} 1800 -140 0 0 {name=xrampn}
C {lab_pin.sym} 1800 -220 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 -60 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -120 0 0 {name=l59 sig_type=std_logic lab=VCAS}
C {xo_slicer_ramp.sym} 1800 260 0 0 {name=xrampp}
C {lab_pin.sym} 1800 180 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 340 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 280 0 0 {name=l62 sig_type=std_logic lab=VCAS}
N 1880 -100 1900 -100 {}
N 1900 -100 1900 90 {}
N 1900 90 1900 300 {}
N 1900 300 1880 300 {}
C {lab_wire.sym} 1900 150 3 0 {name=l63 sig_type=std_logic lab=K}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 40 0 1 {name=MKS
l=20u
w=24u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 40 0 0 {name=MBS
l=20u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2000 70 2000 90 {}
N 2000 90 1900 90 {}
N 2000 10 2000 40 {}
N 2000 10 2000 -10 {}
C {lab_pin.sym} 2000 -10 0 0 {name=l64 sig_type=std_logic lab=VDD}
N 2120 10 2120 40 {}
N 2120 10 2120 -10 {}
C {lab_pin.sym} 2120 -10 0 0 {name=l65 sig_type=std_logic lab=VDD}
N 2040 40 2080 40 {}
N 2120 70 2120 100 {}
N 2120 100 2200 100 {}
N 2120 100 2060 100 {}
N 2060 100 2060 40 {}
N 1880 -180 2070 -180 {}
C {lab_wire.sym} 2000 -180 0 0 {name=l66 sig_type=std_logic lab=RN}
C {xo_slicer_rampcmp.sym} 2150 -140 0 0 {name=xcmpn}
C {lab_pin.sym} 2150 -220 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2150 -60 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2070 -160 0 0 {name=l69 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 2070 -120 0 0 {name=l70 sig_type=std_logic lab=ENN}
C {lab_pin.sym} 2070 -100 0 0 {name=l71 sig_type=std_logic lab=VBN}
N 1880 220 2070 220 {}
C {lab_wire.sym} 2000 220 0 0 {name=l72 sig_type=std_logic lab=RP}
C {xo_slicer_rampcmp.sym} 2150 260 0 0 {name=xcmpp}
C {lab_pin.sym} 2150 180 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2150 340 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2070 240 0 0 {name=l75 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 2070 280 0 0 {name=l76 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 2070 300 0 0 {name=l77 sig_type=std_logic lab=VBN}
N 2230 -180 2290 -180 {}
C {lab_wire.sym} 2270 -180 0 0 {name=l78 sig_type=std_logic lab=XN}
C {xo_slicer_trip.sym} 2370 -160 0 0 {name=xtripn}
C {lab_pin.sym} 2370 -240 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2370 -80 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2290 -140 0 0 {name=l81 sig_type=std_logic lab=IBT}
C {lab_pin.sym} 2290 -120 0 0 {name=l82 sig_type=std_logic lab=ARMU}
N 2230 220 2290 220 {}
C {lab_wire.sym} 2270 220 0 0 {name=l83 sig_type=std_logic lab=XP}
C {xo_slicer_trip.sym} 2370 240 0 0 {name=xtripp}
C {lab_pin.sym} 2370 160 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2370 320 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2290 260 0 0 {name=l86 sig_type=std_logic lab=IBT}
C {lab_pin.sym} 2290 280 0 0 {name=l87 sig_type=std_logic lab=ARMD}
C {xo_slicer_latch.sym} 2600 0 0 0 {name=xclk}
C {lab_pin.sym} 2600 -60 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2600 60 0 0 {name=l89 sig_type=std_logic lab=VSS}
N 2450 -180 2480 -180 {}
N 2480 -180 2480 -20 {}
N 2480 -20 2520 -20 {}
C {lab_wire.sym} 2470 -180 0 0 {name=l90 sig_type=std_logic lab=TN}
N 2450 220 2480 220 {}
N 2480 220 2480 20 {}
N 2480 20 2520 20 {}
C {lab_wire.sym} 2470 220 0 0 {name=l91 sig_type=std_logic lab=TP}
C {lab_pin.sym} 2680 -20 2 0 {name=l92 sig_type=std_logic lab=CLK}
N 2680 20 2760 20 {}
C {lab_wire.sym} 2740 20 0 0 {name=l93 sig_type=std_logic lab=CLKB}
C {xo_slicer_buf.sym} 2800 20 0 0 {name=xout}
C {lab_pin.sym} 2800 -20 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 60 0 0 {name=l95 sig_type=std_logic lab=VSS}
N 2840 20 2920 20 {}
