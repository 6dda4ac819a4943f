v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_slicer, written by python3 -m xo32k.slicer_drawing} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=XI}
C {ipin.sym} -400 120 0 0 {name=p4 lab=XO}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VTAP}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IBS}
C {iopin.sym} -400 240 0 0 {name=p7 lab=IBT}
C {opin.sym} -400 280 0 0 {name=p8 lab=CLK32K}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MBT l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=IBT}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBT}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MBNP l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=IBT}
C {lab_pin.sym} 280 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MBN l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MBS l=20u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 800 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MCBN l=5u w=0.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MCB l=160u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l21 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=CV model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l25 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1560 30 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=MTT l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 30 0 0 {name=l27 sig_type=std_logic lab=SC}
C {lab_pin.sym} 1800 0 0 0 {name=l28 sig_type=std_logic lab=IBT}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 0 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l31 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 200 0 0 {name=l32 sig_type=std_logic lab=XI}
C {lab_pin.sym} 20 170 0 0 {name=l33 sig_type=std_logic lab=SC}
C {lab_pin.sym} 20 200 0 0 {name=l34 sig_type=std_logic lab=SC}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MP2 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l35 sig_type=std_logic lab=D2}
C {lab_pin.sym} 240 200 0 0 {name=l36 sig_type=std_logic lab=XO}
C {lab_pin.sym} 280 170 0 0 {name=l37 sig_type=std_logic lab=SC}
C {lab_pin.sym} 280 200 0 0 {name=l38 sig_type=std_logic lab=SC}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=MS1 l=20u w=2.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l39 sig_type=std_logic lab=D1}
C {lab_pin.sym} 500 200 0 0 {name=l40 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 540 230 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 200 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=MS2 l=20u w=2.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l43 sig_type=std_logic lab=D2}
C {lab_pin.sym} 760 200 0 0 {name=l44 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 800 230 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MN5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l47 sig_type=std_logic lab=XD}
C {lab_pin.sym} 1020 200 0 0 {name=l48 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1060 230 0 0 {name=l49 sig_type=std_logic lab=SC2}
C {lab_pin.sym} 1060 200 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MN6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l51 sig_type=std_logic lab=XU}
C {lab_pin.sym} 1280 200 0 0 {name=l52 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1320 230 0 0 {name=l53 sig_type=std_logic lab=SC2}
C {lab_pin.sym} 1320 200 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 200 0 0 {name=MT2 l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l55 sig_type=std_logic lab=SC2}
C {lab_pin.sym} 1540 200 0 0 {name=l56 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1580 230 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 200 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 200 0 0 {name=MUL l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l59 sig_type=std_logic lab=XU}
C {lab_pin.sym} 1800 200 0 0 {name=l60 sig_type=std_logic lab=IBT}
C {lab_pin.sym} 1840 170 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 200 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MUR l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l63 sig_type=std_logic lab=XU}
C {lab_pin.sym} -20 400 0 0 {name=l64 sig_type=std_logic lab=ARMU}
C {lab_pin.sym} 20 370 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 400 0 0 {name=MUF l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l67 sig_type=std_logic lab=XU}
C {lab_pin.sym} 240 400 0 0 {name=l68 sig_type=std_logic lab=u_y}
C {lab_pin.sym} 280 430 0 0 {name=l69 sig_type=std_logic lab=u_e}
C {lab_pin.sym} 280 400 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 400 0 0 {name=MUE l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l71 sig_type=std_logic lab=u_e}
C {lab_pin.sym} 500 400 0 0 {name=l72 sig_type=std_logic lab=ARMU}
C {lab_pin.sym} 540 430 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 400 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 400 0 0 {name=MNUH l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l75 sig_type=std_logic lab=u_y}
C {lab_pin.sym} 760 400 0 0 {name=l76 sig_type=std_logic lab=XU}
C {lab_pin.sym} 800 430 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 400 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 400 0 0 {name=MPUH l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l79 sig_type=std_logic lab=u_y}
C {lab_pin.sym} 1020 400 0 0 {name=l80 sig_type=std_logic lab=XU}
C {lab_pin.sym} 1060 370 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 400 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=MNUB l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l83 sig_type=std_logic lab=u_b}
C {lab_pin.sym} 1280 400 0 0 {name=l84 sig_type=std_logic lab=u_y}
C {lab_pin.sym} 1320 430 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 400 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 400 0 0 {name=MPUB l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 430 0 0 {name=l87 sig_type=std_logic lab=u_b}
C {lab_pin.sym} 1540 400 0 0 {name=l88 sig_type=std_logic lab=u_y}
C {lab_pin.sym} 1580 370 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 400 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 400 0 0 {name=MNUO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l91 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1800 400 0 0 {name=l92 sig_type=std_logic lab=u_b}
C {lab_pin.sym} 1840 430 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 400 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPUO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l95 sig_type=std_logic lab=UP}
C {lab_pin.sym} -20 600 0 0 {name=l96 sig_type=std_logic lab=u_b}
C {lab_pin.sym} 20 570 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 600 0 0 {name=MDL l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l99 sig_type=std_logic lab=XD}
C {lab_pin.sym} 240 600 0 0 {name=l100 sig_type=std_logic lab=IBT}
C {lab_pin.sym} 280 570 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 600 0 0 {name=MDR l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l103 sig_type=std_logic lab=XD}
C {lab_pin.sym} 500 600 0 0 {name=l104 sig_type=std_logic lab=ARMD}
C {lab_pin.sym} 540 570 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 600 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 600 0 0 {name=MDF l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l107 sig_type=std_logic lab=XD}
C {lab_pin.sym} 760 600 0 0 {name=l108 sig_type=std_logic lab=d_y}
C {lab_pin.sym} 800 630 0 0 {name=l109 sig_type=std_logic lab=d_e}
C {lab_pin.sym} 800 600 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 600 0 0 {name=MDE l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l111 sig_type=std_logic lab=d_e}
C {lab_pin.sym} 1020 600 0 0 {name=l112 sig_type=std_logic lab=ARMD}
C {lab_pin.sym} 1060 630 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 600 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=MNDH l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l115 sig_type=std_logic lab=d_y}
C {lab_pin.sym} 1280 600 0 0 {name=l116 sig_type=std_logic lab=XD}
C {lab_pin.sym} 1320 630 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 600 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 600 0 0 {name=MPDH l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 0 {name=l119 sig_type=std_logic lab=d_y}
C {lab_pin.sym} 1540 600 0 0 {name=l120 sig_type=std_logic lab=XD}
C {lab_pin.sym} 1580 570 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 600 0 0 {name=MNDB l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 570 0 0 {name=l123 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 1800 600 0 0 {name=l124 sig_type=std_logic lab=d_y}
C {lab_pin.sym} 1840 630 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 600 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPDB l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l127 sig_type=std_logic lab=d_b}
C {lab_pin.sym} -20 800 0 0 {name=l128 sig_type=std_logic lab=d_y}
C {lab_pin.sym} 20 770 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MNDO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l131 sig_type=std_logic lab=DN}
C {lab_pin.sym} 240 800 0 0 {name=l132 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 280 830 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 800 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=MPDO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 830 0 0 {name=l135 sig_type=std_logic lab=DN}
C {lab_pin.sym} 500 800 0 0 {name=l136 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 540 770 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 800 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=MNDQA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l139 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 760 800 0 0 {name=l140 sig_type=std_logic lab=DN}
C {lab_pin.sym} 800 830 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 800 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MNDQB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l143 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 1020 800 0 0 {name=l144 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 1060 830 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 800 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MPDQA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 830 0 0 {name=l147 sig_type=std_logic lab=dq_m}
C {lab_pin.sym} 1280 800 0 0 {name=l148 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1320 770 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 800 0 0 {name=l150 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 800 0 0 {name=MPDQB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 830 0 0 {name=l151 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 1540 800 0 0 {name=l152 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 1580 770 0 0 {name=l153 sig_type=std_logic lab=dq_m}
C {lab_pin.sym} 1580 800 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 800 0 0 {name=MNDQBA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 770 0 0 {name=l155 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 1800 800 0 0 {name=l156 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1840 830 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 800 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNDQBB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l159 sig_type=std_logic lab=DECB}
C {lab_pin.sym} -20 1000 0 0 {name=l160 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 20 1030 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=MPDQBA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1030 0 0 {name=l163 sig_type=std_logic lab=dqb_m}
C {lab_pin.sym} 240 1000 0 0 {name=l164 sig_type=std_logic lab=UP}
C {lab_pin.sym} 280 970 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1000 0 0 {name=l166 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=MPDQBB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1030 0 0 {name=l167 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 500 1000 0 0 {name=l168 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 540 970 0 0 {name=l169 sig_type=std_logic lab=dqb_m}
C {lab_pin.sym} 540 1000 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1000 0 0 {name=MNAU1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l171 sig_type=std_logic lab=armu_b}
C {lab_pin.sym} 760 1000 0 0 {name=l172 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 800 1030 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1000 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1000 0 0 {name=MPAU1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 0 {name=l175 sig_type=std_logic lab=armu_b}
C {lab_pin.sym} 1020 1000 0 0 {name=l176 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 1060 970 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1000 0 0 {name=l178 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=MNAU2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l179 sig_type=std_logic lab=ARMU}
C {lab_pin.sym} 1280 1000 0 0 {name=l180 sig_type=std_logic lab=armu_b}
C {lab_pin.sym} 1320 1030 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1000 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1000 0 0 {name=MPAU2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1030 0 0 {name=l183 sig_type=std_logic lab=ARMU}
C {lab_pin.sym} 1540 1000 0 0 {name=l184 sig_type=std_logic lab=armu_b}
C {lab_pin.sym} 1580 970 0 0 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1000 0 0 {name=l186 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1000 0 0 {name=MNAD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 970 0 0 {name=l187 sig_type=std_logic lab=armd_b}
C {lab_pin.sym} 1800 1000 0 0 {name=l188 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 1840 1030 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 1000 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPAD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l191 sig_type=std_logic lab=armd_b}
C {lab_pin.sym} -20 1200 0 0 {name=l192 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 20 1170 0 0 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l194 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=MNAD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l195 sig_type=std_logic lab=ARMD}
C {lab_pin.sym} 240 1200 0 0 {name=l196 sig_type=std_logic lab=armd_b}
C {lab_pin.sym} 280 1230 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1200 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=MPAD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 0 {name=l199 sig_type=std_logic lab=ARMD}
C {lab_pin.sym} 500 1200 0 0 {name=l200 sig_type=std_logic lab=armd_b}
C {lab_pin.sym} 540 1170 0 0 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1200 0 0 {name=l202 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1200 0 0 {name=MKS l=20u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1230 0 0 {name=l203 sig_type=std_logic lab=K}
C {lab_pin.sym} 760 1200 0 0 {name=l204 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 800 1170 0 0 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1200 0 0 {name=l206 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1200 0 0 {name=MCP l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 0 {name=l207 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1020 1200 0 0 {name=l208 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1060 1170 0 0 {name=l209 sig_type=std_logic lab=K}
C {lab_pin.sym} 1060 1200 0 0 {name=l210 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1200 0 0 {name=MCN l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1230 0 0 {name=l211 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1280 1200 0 0 {name=l212 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1320 1170 0 0 {name=l213 sig_type=std_logic lab=K}
C {lab_pin.sym} 1320 1200 0 0 {name=l214 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1200 0 0 {name=MGPU l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1230 0 0 {name=l215 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1540 1200 0 0 {name=l216 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 1580 1170 0 0 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1200 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1200 0 0 {name=MGPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 0 {name=l219 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1800 1200 0 0 {name=l220 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 1840 1230 0 0 {name=l221 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1840 1200 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MGNU l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l223 sig_type=std_logic lab=GN}
C {lab_pin.sym} -20 1400 0 0 {name=l224 sig_type=std_logic lab=ENN}
C {lab_pin.sym} 20 1370 0 0 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1400 0 0 {name=l226 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1400 0 0 {name=MGND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l227 sig_type=std_logic lab=GN}
C {lab_pin.sym} 240 1400 0 0 {name=l228 sig_type=std_logic lab=ENN}
C {lab_pin.sym} 280 1430 0 0 {name=l229 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 280 1400 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 520 1400 0 0 {name=CRP model=cap_cmim w=\{xo_cramp_side\} l=\{xo_cramp_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 520 1370 0 0 {name=l231 sig_type=std_logic lab=RP}
C {lab_pin.sym} 520 1430 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 1400 0 0 {name=CRN model=cap_cmim w=\{xo_cramp_side\} l=\{xo_cramp_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 780 1370 0 0 {name=l233 sig_type=std_logic lab=RN}
C {lab_pin.sym} 780 1430 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1400 0 0 {name=MRP l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 0 {name=l235 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1020 1400 0 0 {name=l236 sig_type=std_logic lab=ENPB}
C {lab_pin.sym} 1060 1430 0 0 {name=l237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1400 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1400 0 0 {name=MRN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l239 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1280 1400 0 0 {name=l240 sig_type=std_logic lab=ENNB}
C {lab_pin.sym} 1320 1430 0 0 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1400 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1400 0 0 {name=MCPR l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 0 {name=l243 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1540 1400 0 0 {name=l244 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1580 1430 0 0 {name=l245 sig_type=std_logic lab=cp_s}
C {lab_pin.sym} 1580 1400 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1400 0 0 {name=MCPT l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1370 0 0 {name=l247 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 1400 0 0 {name=l248 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 1840 1430 0 0 {name=l249 sig_type=std_logic lab=cp_s}
C {lab_pin.sym} 1840 1400 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MCPS l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l251 sig_type=std_logic lab=cp_t}
C {lab_pin.sym} -20 1600 0 0 {name=l252 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1630 0 0 {name=l253 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1600 0 0 {name=MCPW l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 0 {name=l255 sig_type=std_logic lab=cp_s}
C {lab_pin.sym} 240 1600 0 0 {name=l256 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 280 1630 0 0 {name=l257 sig_type=std_logic lab=cp_t}
C {lab_pin.sym} 280 1600 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1600 0 0 {name=MCPK l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1630 0 0 {name=l259 sig_type=std_logic lab=cp_s}
C {lab_pin.sym} 500 1600 0 0 {name=l260 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 540 1570 0 0 {name=l261 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1600 0 0 {name=l262 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1600 0 0 {name=MCNR l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l263 sig_type=std_logic lab=XN}
C {lab_pin.sym} 760 1600 0 0 {name=l264 sig_type=std_logic lab=RN}
C {lab_pin.sym} 800 1630 0 0 {name=l265 sig_type=std_logic lab=cn_s}
C {lab_pin.sym} 800 1600 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1600 0 0 {name=MCNT l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 0 {name=l267 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1600 0 0 {name=l268 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 1060 1630 0 0 {name=l269 sig_type=std_logic lab=cn_s}
C {lab_pin.sym} 1060 1600 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1600 0 0 {name=MCNS l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 0 {name=l271 sig_type=std_logic lab=cn_t}
C {lab_pin.sym} 1280 1600 0 0 {name=l272 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1320 1630 0 0 {name=l273 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1600 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1600 0 0 {name=MCNW l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 0 {name=l275 sig_type=std_logic lab=cn_s}
C {lab_pin.sym} 1540 1600 0 0 {name=l276 sig_type=std_logic lab=ENN}
C {lab_pin.sym} 1580 1630 0 0 {name=l277 sig_type=std_logic lab=cn_t}
C {lab_pin.sym} 1580 1600 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1600 0 0 {name=MCNK l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1630 0 0 {name=l279 sig_type=std_logic lab=cn_s}
C {lab_pin.sym} 1800 1600 0 0 {name=l280 sig_type=std_logic lab=ENN}
C {lab_pin.sym} 1840 1570 0 0 {name=l281 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 1600 0 0 {name=l282 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MPL l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l283 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 1800 0 0 {name=l284 sig_type=std_logic lab=IBT}
C {lab_pin.sym} 20 1770 0 0 {name=l285 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1800 0 0 {name=l286 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1800 0 0 {name=MPR l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1830 0 0 {name=l287 sig_type=std_logic lab=XP}
C {lab_pin.sym} 240 1800 0 0 {name=l288 sig_type=std_logic lab=ARMD}
C {lab_pin.sym} 280 1770 0 0 {name=l289 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1800 0 0 {name=l290 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1800 0 0 {name=MPF l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l291 sig_type=std_logic lab=XP}
C {lab_pin.sym} 500 1800 0 0 {name=l292 sig_type=std_logic lab=p_y}
C {lab_pin.sym} 540 1830 0 0 {name=l293 sig_type=std_logic lab=p_e}
C {lab_pin.sym} 540 1800 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1800 0 0 {name=MPE l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l295 sig_type=std_logic lab=p_e}
C {lab_pin.sym} 760 1800 0 0 {name=l296 sig_type=std_logic lab=ARMD}
C {lab_pin.sym} 800 1830 0 0 {name=l297 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1800 0 0 {name=l298 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1800 0 0 {name=MNPH l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 0 {name=l299 sig_type=std_logic lab=p_y}
C {lab_pin.sym} 1020 1800 0 0 {name=l300 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1060 1830 0 0 {name=l301 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1800 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1800 0 0 {name=MPPH l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1830 0 0 {name=l303 sig_type=std_logic lab=p_y}
C {lab_pin.sym} 1280 1800 0 0 {name=l304 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1320 1770 0 0 {name=l305 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1800 0 0 {name=l306 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1800 0 0 {name=MNPB l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 0 {name=l307 sig_type=std_logic lab=p_b}
C {lab_pin.sym} 1540 1800 0 0 {name=l308 sig_type=std_logic lab=p_y}
C {lab_pin.sym} 1580 1830 0 0 {name=l309 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1800 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1800 0 0 {name=MPPB l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1830 0 0 {name=l311 sig_type=std_logic lab=p_b}
C {lab_pin.sym} 1800 1800 0 0 {name=l312 sig_type=std_logic lab=p_y}
C {lab_pin.sym} 1840 1770 0 0 {name=l313 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 1800 0 0 {name=l314 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNPO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l315 sig_type=std_logic lab=TP}
C {lab_pin.sym} -20 2000 0 0 {name=l316 sig_type=std_logic lab=p_b}
C {lab_pin.sym} 20 2030 0 0 {name=l317 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2000 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2000 0 0 {name=MPPO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2030 0 0 {name=l319 sig_type=std_logic lab=TP}
C {lab_pin.sym} 240 2000 0 0 {name=l320 sig_type=std_logic lab=p_b}
C {lab_pin.sym} 280 1970 0 0 {name=l321 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 2000 0 0 {name=l322 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2000 0 0 {name=MNL l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2030 0 0 {name=l323 sig_type=std_logic lab=XN}
C {lab_pin.sym} 500 2000 0 0 {name=l324 sig_type=std_logic lab=IBT}
C {lab_pin.sym} 540 1970 0 0 {name=l325 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 2000 0 0 {name=l326 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2000 0 0 {name=MNR l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2030 0 0 {name=l327 sig_type=std_logic lab=XN}
C {lab_pin.sym} 760 2000 0 0 {name=l328 sig_type=std_logic lab=ARMU}
C {lab_pin.sym} 800 1970 0 0 {name=l329 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 2000 0 0 {name=l330 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2000 0 0 {name=MNF l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 0 {name=l331 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1020 2000 0 0 {name=l332 sig_type=std_logic lab=n_y}
C {lab_pin.sym} 1060 2030 0 0 {name=l333 sig_type=std_logic lab=n_e}
C {lab_pin.sym} 1060 2000 0 0 {name=l334 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2000 0 0 {name=MNE l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1970 0 0 {name=l335 sig_type=std_logic lab=n_e}
C {lab_pin.sym} 1280 2000 0 0 {name=l336 sig_type=std_logic lab=ARMU}
C {lab_pin.sym} 1320 2030 0 0 {name=l337 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 2000 0 0 {name=l338 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2000 0 0 {name=MNNH l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1970 0 0 {name=l339 sig_type=std_logic lab=n_y}
C {lab_pin.sym} 1540 2000 0 0 {name=l340 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1580 2030 0 0 {name=l341 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 2000 0 0 {name=l342 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 2000 0 0 {name=MPNH l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2030 0 0 {name=l343 sig_type=std_logic lab=n_y}
C {lab_pin.sym} 1800 2000 0 0 {name=l344 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1840 1970 0 0 {name=l345 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 2000 0 0 {name=l346 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=MNNB l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l347 sig_type=std_logic lab=n_b}
C {lab_pin.sym} -20 2200 0 0 {name=l348 sig_type=std_logic lab=n_y}
C {lab_pin.sym} 20 2230 0 0 {name=l349 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2200 0 0 {name=l350 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2200 0 0 {name=MPNB l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2230 0 0 {name=l351 sig_type=std_logic lab=n_b}
C {lab_pin.sym} 240 2200 0 0 {name=l352 sig_type=std_logic lab=n_y}
C {lab_pin.sym} 280 2170 0 0 {name=l353 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 2200 0 0 {name=l354 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2200 0 0 {name=MNNO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2170 0 0 {name=l355 sig_type=std_logic lab=TN}
C {lab_pin.sym} 500 2200 0 0 {name=l356 sig_type=std_logic lab=n_b}
C {lab_pin.sym} 540 2230 0 0 {name=l357 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 2200 0 0 {name=l358 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2200 0 0 {name=MPNO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2230 0 0 {name=l359 sig_type=std_logic lab=TN}
C {lab_pin.sym} 760 2200 0 0 {name=l360 sig_type=std_logic lab=n_b}
C {lab_pin.sym} 800 2170 0 0 {name=l361 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 2200 0 0 {name=l362 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2200 0 0 {name=MNGPA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 0 {name=l363 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 1020 2200 0 0 {name=l364 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 1060 2230 0 0 {name=l365 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2200 0 0 {name=l366 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2200 0 0 {name=MNGPB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 0 {name=l367 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 1280 2200 0 0 {name=l368 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1320 2230 0 0 {name=l369 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 2200 0 0 {name=l370 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2200 0 0 {name=MPGPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2230 0 0 {name=l371 sig_type=std_logic lab=gp_m}
C {lab_pin.sym} 1540 2200 0 0 {name=l372 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 1580 2170 0 0 {name=l373 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 2200 0 0 {name=l374 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2200 0 0 {name=MPGPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2230 0 0 {name=l375 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 1800 2200 0 0 {name=l376 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1840 2170 0 0 {name=l377 sig_type=std_logic lab=gp_m}
C {lab_pin.sym} 1840 2200 0 0 {name=l378 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNGNA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l379 sig_type=std_logic lab=ENN}
C {lab_pin.sym} -20 2400 0 0 {name=l380 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 20 2430 0 0 {name=l381 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2400 0 0 {name=l382 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2400 0 0 {name=MNGNB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2370 0 0 {name=l383 sig_type=std_logic lab=ENN}
C {lab_pin.sym} 240 2400 0 0 {name=l384 sig_type=std_logic lab=TN}
C {lab_pin.sym} 280 2430 0 0 {name=l385 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 2400 0 0 {name=l386 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2400 0 0 {name=MPGNA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2430 0 0 {name=l387 sig_type=std_logic lab=gn_m}
C {lab_pin.sym} 500 2400 0 0 {name=l388 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 540 2370 0 0 {name=l389 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 2400 0 0 {name=l390 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2400 0 0 {name=MPGNB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2430 0 0 {name=l391 sig_type=std_logic lab=ENN}
C {lab_pin.sym} 760 2400 0 0 {name=l392 sig_type=std_logic lab=TN}
C {lab_pin.sym} 800 2370 0 0 {name=l393 sig_type=std_logic lab=gn_m}
C {lab_pin.sym} 800 2400 0 0 {name=l394 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2400 0 0 {name=MNRP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 0 {name=l395 sig_type=std_logic lab=ENPB}
C {lab_pin.sym} 1020 2400 0 0 {name=l396 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 1060 2430 0 0 {name=l397 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2400 0 0 {name=l398 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2400 0 0 {name=MPRP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2430 0 0 {name=l399 sig_type=std_logic lab=ENPB}
C {lab_pin.sym} 1280 2400 0 0 {name=l400 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 1320 2370 0 0 {name=l401 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 2400 0 0 {name=l402 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2400 0 0 {name=MNRN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2370 0 0 {name=l403 sig_type=std_logic lab=ENNB}
C {lab_pin.sym} 1540 2400 0 0 {name=l404 sig_type=std_logic lab=ENN}
C {lab_pin.sym} 1580 2430 0 0 {name=l405 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 2400 0 0 {name=l406 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2400 0 0 {name=MPRN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2430 0 0 {name=l407 sig_type=std_logic lab=ENNB}
C {lab_pin.sym} 1800 2400 0 0 {name=l408 sig_type=std_logic lab=ENN}
C {lab_pin.sym} 1840 2370 0 0 {name=l409 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 2400 0 0 {name=l410 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNCQA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l411 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -20 2600 0 0 {name=l412 sig_type=std_logic lab=TN}
C {lab_pin.sym} 20 2630 0 0 {name=l413 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2600 0 0 {name=l414 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2600 0 0 {name=MNCQB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2570 0 0 {name=l415 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 240 2600 0 0 {name=l416 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 280 2630 0 0 {name=l417 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 2600 0 0 {name=l418 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2600 0 0 {name=MPCQA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2630 0 0 {name=l419 sig_type=std_logic lab=cq_m}
C {lab_pin.sym} 500 2600 0 0 {name=l420 sig_type=std_logic lab=TN}
C {lab_pin.sym} 540 2570 0 0 {name=l421 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 2600 0 0 {name=l422 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2600 0 0 {name=MPCQB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2630 0 0 {name=l423 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 760 2600 0 0 {name=l424 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 800 2570 0 0 {name=l425 sig_type=std_logic lab=cq_m}
C {lab_pin.sym} 800 2600 0 0 {name=l426 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2600 0 0 {name=MNCQBA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 0 {name=l427 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1020 2600 0 0 {name=l428 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1060 2630 0 0 {name=l429 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2600 0 0 {name=l430 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2600 0 0 {name=MNCQBB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2570 0 0 {name=l431 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1280 2600 0 0 {name=l432 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1320 2630 0 0 {name=l433 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 2600 0 0 {name=l434 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2600 0 0 {name=MPCQBA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2630 0 0 {name=l435 sig_type=std_logic lab=cqb_m}
C {lab_pin.sym} 1540 2600 0 0 {name=l436 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1580 2570 0 0 {name=l437 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 2600 0 0 {name=l438 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2600 0 0 {name=MPCQBB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2630 0 0 {name=l439 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1800 2600 0 0 {name=l440 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1840 2570 0 0 {name=l441 sig_type=std_logic lab=cqb_m}
C {lab_pin.sym} 1840 2600 0 0 {name=l442 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MNOUT l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l443 sig_type=std_logic lab=CLK32K}
C {lab_pin.sym} -20 2800 0 0 {name=l444 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 2830 0 0 {name=l445 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2800 0 0 {name=l446 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2800 0 0 {name=MPOUT l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2830 0 0 {name=l447 sig_type=std_logic lab=CLK32K}
C {lab_pin.sym} 240 2800 0 0 {name=l448 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 280 2770 0 0 {name=l449 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 2800 0 0 {name=l450 sig_type=std_logic lab=VDD}
