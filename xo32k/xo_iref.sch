v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=START}
C {ipin.sym} -400 120 0 0 {name=p4 lab=CLK4K}
C {opin.sym} -400 160 0 0 {name=p5 lab=VTAP}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IBS}
C {iopin.sym} -400 240 0 0 {name=p7 lab=IBT}
C {iopin.sym} -400 280 0 0 {name=p8 lab=IBP}
T {VREF ladder, five equal hv PMOS} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=ML5
l=2u
w=120u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l100 sig_type=std_logic lab=LAD4}
C {lab_pin.sym} -20 0 0 0 {name=l101 sig_type=std_logic lab=LAD4}
C {lab_pin.sym} 20 -30 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=ML4
l=2u
w=120u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 30 0 0 {name=l104 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 300 0 0 0 {name=l105 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 340 -30 0 0 {name=l106 sig_type=std_logic lab=LAD4}
C {lab_pin.sym} 340 0 0 0 {name=l107 sig_type=std_logic lab=LAD4}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=ML3
l=2u
w=120u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 30 0 0 {name=l108 sig_type=std_logic lab=LAD2}
C {lab_pin.sym} 620 0 0 0 {name=l109 sig_type=std_logic lab=LAD2}
C {lab_pin.sym} 660 -30 0 0 {name=l110 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 660 0 0 0 {name=l111 sig_type=std_logic lab=VTAP}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=ML2
l=2u
w=120u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 30 0 0 {name=l112 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 940 0 0 0 {name=l113 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 980 -30 0 0 {name=l114 sig_type=std_logic lab=LAD2}
C {lab_pin.sym} 980 0 0 0 {name=l115 sig_type=std_logic lab=LAD2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=ML1
l=2u
w=120u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 30 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 0 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -30 0 0 {name=l118 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1300 0 0 0 {name=l119 sig_type=std_logic lab=VREF}
T {A1: pair, current-mode second stage, pass-gate diode} 0 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MT1
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 0 {name=l120 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} -20 400 0 0 {name=l121 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 370 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 400 0 0 {name=MA1A
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 430 0 0 {name=l124 sig_type=std_logic lab=XB}
C {lab_pin.sym} 300 400 0 0 {name=l125 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 340 370 0 0 {name=l126 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 340 400 0 0 {name=l127 sig_type=std_logic lab=TAIL1}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 400 0 0 {name=MA1B
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 430 0 0 {name=l128 sig_type=std_logic lab=X1}
C {lab_pin.sym} 620 400 0 0 {name=l129 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 660 370 0 0 {name=l130 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 660 400 0 0 {name=l131 sig_type=std_logic lab=TAIL1}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 400 0 0 {name=MXB
l=20u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 370 0 0 {name=l132 sig_type=std_logic lab=XB}
C {lab_pin.sym} 940 400 0 0 {name=l133 sig_type=std_logic lab=XB}
C {lab_pin.sym} 980 430 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 400 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 400 0 0 {name=MX
l=20u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 370 0 0 {name=l136 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1260 400 0 0 {name=l137 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1300 430 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 400 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MCS
l=20u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 370 0 0 {name=l140 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1580 400 0 0 {name=l141 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1620 430 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 400 0 0 {name=MPD
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 430 0 0 {name=l144 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1900 400 0 0 {name=l145 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1940 370 0 0 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 400 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2240 400 0 0 {name=CD
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2240 370 0 0 {name=l148 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2240 430 0 0 {name=l149 sig_type=std_logic lab=VREG}
T {Mirror, VREG reservoir, switched capacitor} 0 680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M1
l=20u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 830 0 0 {name=l150 sig_type=std_logic lab=VREG}
C {lab_pin.sym} -20 800 0 0 {name=l151 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 770 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l153 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 800 0 0 {name=M2
l=20u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 830 0 0 {name=l154 sig_type=std_logic lab=D2}
C {lab_pin.sym} 300 800 0 0 {name=l155 sig_type=std_logic lab=PG}
C {lab_pin.sym} 340 770 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 800 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 640 800 0 0 {name=CREG
model=cap_cmim
w=21u
l=21u
m=1
spiceprefix=X
}
C {lab_pin.sym} 640 770 0 0 {name=l158 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 640 830 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 800 0 0 {name=CREF
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} 960 770 0 0 {name=l160 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 960 830 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 800 0 0 {name=CSC
model=cap_cmim
w=\{xo_csc_side\}
l=\{xo_csc_side\}
m=1
spiceprefix=X
}
C {lab_pin.sym} 1280 770 0 0 {name=l162 sig_type=std_logic lab=VCAP}
C {lab_pin.sym} 1280 830 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=MS1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 770 0 0 {name=l164 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 1580 800 0 0 {name=l165 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1620 830 0 0 {name=l166 sig_type=std_logic lab=VCAP}
C {lab_pin.sym} 1620 800 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 800 0 0 {name=MS1A
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 770 0 0 {name=l168 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 1900 800 0 0 {name=l169 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1940 830 0 0 {name=l170 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 1940 800 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 800 0 0 {name=MS1B
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2260 770 0 0 {name=l172 sig_type=std_logic lab=VCAP}
C {lab_pin.sym} 2220 800 0 0 {name=l173 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2260 830 0 0 {name=l174 sig_type=std_logic lab=VCAP}
C {lab_pin.sym} 2260 800 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 800 0 0 {name=MS2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 770 0 0 {name=l176 sig_type=std_logic lab=VCAP}
C {lab_pin.sym} 2540 800 0 0 {name=l177 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2580 830 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 800 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 800 0 0 {name=MS2A
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2900 770 0 0 {name=l180 sig_type=std_logic lab=VCAP}
C {lab_pin.sym} 2860 800 0 0 {name=l181 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2900 830 0 0 {name=l182 sig_type=std_logic lab=VCAP}
C {lab_pin.sym} 2900 800 0 0 {name=l183 sig_type=std_logic lab=VSS}
T {A2: drain equaliser} 0 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MT2
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1230 0 0 {name=l184 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} -20 1200 0 0 {name=l185 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 1170 0 0 {name=l186 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1200 0 0 {name=MA2A
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 1230 0 0 {name=l188 sig_type=std_logic lab=A2M}
C {lab_pin.sym} 300 1200 0 0 {name=l189 sig_type=std_logic lab=D2}
C {lab_pin.sym} 340 1170 0 0 {name=l190 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 340 1200 0 0 {name=l191 sig_type=std_logic lab=TAIL2}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1200 0 0 {name=MA2B
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 1230 0 0 {name=l192 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 1200 0 0 {name=l193 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 660 1170 0 0 {name=l194 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 660 1200 0 0 {name=l195 sig_type=std_logic lab=TAIL2}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1200 0 0 {name=MA2C
l=10u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 1170 0 0 {name=l196 sig_type=std_logic lab=A2M}
C {lab_pin.sym} 940 1200 0 0 {name=l197 sig_type=std_logic lab=A2M}
C {lab_pin.sym} 980 1230 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1200 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1200 0 0 {name=MA2D
l=10u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 1170 0 0 {name=l200 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1260 1200 0 0 {name=l201 sig_type=std_logic lab=A2M}
C {lab_pin.sym} 1300 1230 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 1200 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=CC2
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1600 1170 0 0 {name=l204 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1600 1230 0 0 {name=l205 sig_type=std_logic lab=D2}
T {NMOS outputs, start-up sinks and A1 seed} 0 1480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MN0
l=20u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1570 0 0 {name=l206 sig_type=std_logic lab=D2}
C {lab_pin.sym} -20 1600 0 0 {name=l207 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 1630 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1600 0 0 {name=MNS
l=20u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 1570 0 0 {name=l210 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 300 1600 0 0 {name=l211 sig_type=std_logic lab=NB}
C {lab_pin.sym} 340 1630 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1600 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1600 0 0 {name=MNT
l=20u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 1570 0 0 {name=l214 sig_type=std_logic lab=IBT}
C {lab_pin.sym} 620 1600 0 0 {name=l215 sig_type=std_logic lab=NB}
C {lab_pin.sym} 660 1630 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1600 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1600 0 0 {name=MNP
l=20u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 1570 0 0 {name=l218 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 940 1600 0 0 {name=l219 sig_type=std_logic lab=NB}
C {lab_pin.sym} 980 1630 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1600 0 0 {name=l221 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1600 0 0 {name=MSUT
l=40u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 1570 0 0 {name=l222 sig_type=std_logic lab=IBT}
C {lab_pin.sym} 1260 1600 0 0 {name=l223 sig_type=std_logic lab=STARTUP}
C {lab_pin.sym} 1300 1630 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 1600 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1600 0 0 {name=MSR
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1570 0 0 {name=l299 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 1580 1600 0 0 {name=l300 sig_type=std_logic lab=STARTUP}
C {lab_pin.sym} 1620 1630 0 0 {name=l301 sig_type=std_logic lab=SUR0}
C {lab_pin.sym} 1620 1600 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1600 0 0 {name=MSR1
l=200u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 1570 0 0 {name=l303 sig_type=std_logic lab=SUR0}
C {lab_pin.sym} 1900 1600 0 0 {name=l304 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 1630 0 0 {name=l305 sig_type=std_logic lab=SUR1}
C {lab_pin.sym} 1940 1600 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1600 0 0 {name=MSR2
l=200u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2260 1570 0 0 {name=l307 sig_type=std_logic lab=SUR1}
C {lab_pin.sym} 2220 1600 0 0 {name=l308 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 1630 0 0 {name=l309 sig_type=std_logic lab=SUR2}
C {lab_pin.sym} 2260 1600 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 1600 0 0 {name=MSR3
l=200u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 1570 0 0 {name=l311 sig_type=std_logic lab=SUR2}
C {lab_pin.sym} 2540 1600 0 0 {name=l312 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 1630 0 0 {name=l313 sig_type=std_logic lab=SUR3}
C {lab_pin.sym} 2580 1600 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 1600 0 0 {name=MSR4
l=200u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2900 1570 0 0 {name=l315 sig_type=std_logic lab=SUR3}
C {lab_pin.sym} 2860 1600 0 0 {name=l316 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2900 1630 0 0 {name=l317 sig_type=std_logic lab=SUR4}
C {lab_pin.sym} 2900 1600 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1600 0 0 {name=MSR5
l=200u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 1570 0 0 {name=l319 sig_type=std_logic lab=SUR4}
C {lab_pin.sym} 3180 1600 0 0 {name=l320 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 1630 0 0 {name=l321 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 1600 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 1600 0 0 {name=MSD1
l=200u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3860 1630 0 0 {name=l323 sig_type=std_logic lab=SD1}
C {lab_pin.sym} 3820 1600 0 0 {name=l324 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3860 1570 0 0 {name=l325 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3860 1600 0 0 {name=l326 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4160 1600 0 0 {name=MSD2
l=200u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4180 1630 0 0 {name=l327 sig_type=std_logic lab=SD2}
C {lab_pin.sym} 4140 1600 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4180 1570 0 0 {name=l329 sig_type=std_logic lab=SD1}
C {lab_pin.sym} 4180 1600 0 0 {name=l330 sig_type=std_logic lab=SD1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4480 1600 0 0 {name=MSD3
l=200u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4500 1630 0 0 {name=l331 sig_type=std_logic lab=SD3}
C {lab_pin.sym} 4460 1600 0 0 {name=l332 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4500 1570 0 0 {name=l333 sig_type=std_logic lab=SD2}
C {lab_pin.sym} 4500 1600 0 0 {name=l334 sig_type=std_logic lab=SD2}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 1600 0 0 {name=MSD4
l=200u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4820 1630 0 0 {name=l335 sig_type=std_logic lab=SD4}
C {lab_pin.sym} 4780 1600 0 0 {name=l336 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 1570 0 0 {name=l337 sig_type=std_logic lab=SD3}
C {lab_pin.sym} 4820 1600 0 0 {name=l338 sig_type=std_logic lab=SD3}
C {sg13g2_pr/sg13_hv_pmos.sym} 5120 1600 0 0 {name=MSD5
l=200u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5140 1630 0 0 {name=l339 sig_type=std_logic lab=SEED}
C {lab_pin.sym} 5100 1600 0 0 {name=l340 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5140 1570 0 0 {name=l341 sig_type=std_logic lab=SD4}
C {lab_pin.sym} 5140 1600 0 0 {name=l342 sig_type=std_logic lab=SD4}
C {sg13g2_pr/sg13_hv_pmos.sym} 5440 1600 0 0 {name=MSS
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5460 1630 0 0 {name=l343 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 5420 1600 0 0 {name=l344 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 5460 1570 0 0 {name=l345 sig_type=std_logic lab=SEED}
C {lab_pin.sym} 5460 1600 0 0 {name=l346 sig_type=std_logic lab=VDD}
T {Non-overlapping phases} 0 1880 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 2000 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 2000 0 0 {name=l254 sig_type=std_logic lab=CLK4K}
C {lab_pin.sym} 40 2000 0 0 {name=l255 sig_type=std_logic lab=CLKB}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 320 2000 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 1980 0 0 {name=l256 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 260 2020 0 0 {name=l257 sig_type=std_logic lab=P2}
C {lab_pin.sym} 380 2000 0 0 {name=l258 sig_type=std_logic lab=P1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 640 2000 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 580 1980 0 0 {name=l259 sig_type=std_logic lab=CLK4K}
C {lab_pin.sym} 580 2020 0 0 {name=l260 sig_type=std_logic lab=P1}
C {lab_pin.sym} 700 2000 0 0 {name=l261 sig_type=std_logic lab=P2}
T {Start-up: clock-loss timers and count} 0 2280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MTA
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2430 0 0 {name=l262 sig_type=std_logic lab=TA}
C {lab_pin.sym} -20 2400 0 0 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2370 0 0 {name=l264 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2400 0 0 {name=l265 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 320 2400 0 0 {name=CTA
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 320 2370 0 0 {name=l266 sig_type=std_logic lab=TA}
C {lab_pin.sym} 320 2430 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2400 0 0 {name=MRA
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 2370 0 0 {name=l268 sig_type=std_logic lab=TA}
C {lab_pin.sym} 620 2400 0 0 {name=l269 sig_type=std_logic lab=CLK4K}
C {lab_pin.sym} 660 2430 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 2400 0 0 {name=l271 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2400 0 0 {name=MTB
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 2430 0 0 {name=l272 sig_type=std_logic lab=TB}
C {lab_pin.sym} 940 2400 0 0 {name=l273 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 2370 0 0 {name=l274 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 2400 0 0 {name=l275 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1280 2400 0 0 {name=CTB
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1280 2370 0 0 {name=l276 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1280 2430 0 0 {name=l277 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2400 0 0 {name=MRB
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 2370 0 0 {name=l278 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1580 2400 0 0 {name=l279 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1620 2430 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2400 0 0 {name=l281 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1920 2400 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1860 2380 0 0 {name=l282 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1860 2420 0 0 {name=l283 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1980 2400 0 0 {name=l284 sig_type=std_logic lab=CLKC}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 2240 2400 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2180 2360 0 0 {name=l285 sig_type=std_logic lab=START}
C {lab_pin.sym} 2180 2400 0 0 {name=l286 sig_type=std_logic lab=TA}
C {lab_pin.sym} 2180 2440 0 0 {name=l287 sig_type=std_logic lab=TB}
C {lab_pin.sym} 2300 2400 0 0 {name=l288 sig_type=std_logic lab=RB}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2560 2400 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2470 2380 0 0 {name=l289 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 2470 2400 0 0 {name=l290 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2470 2420 0 0 {name=l291 sig_type=std_logic lab=RB}
C {lab_pin.sym} 2650 2380 0 0 {name=l292 sig_type=std_logic lab=COUNT}
C {lab_pin.sym} 2650 2400 0 0 {name=l293 sig_type=std_logic lab=COUNTB}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2880 2400 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2790 2380 0 0 {name=l294 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 2790 2400 0 0 {name=l295 sig_type=std_logic lab=COUNT}
C {lab_pin.sym} 2790 2420 0 0 {name=l296 sig_type=std_logic lab=RB}
C {lab_pin.sym} 2970 2380 0 0 {name=l297 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 2970 2400 0 0 {name=l298 sig_type=std_logic lab=STARTUP}
C {sg13g2_pr/cap_cmim.sym} 5800 200 0 0 {name=CLAD2
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} 5800 170 0 0 {name=lt0a sig_type=std_logic lab=LAD2}
C {lab_pin.sym} 5800 230 0 0 {name=lt0b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5800 500 0 0 {name=CTAP
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} 5800 470 0 0 {name=lt1a sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 5800 530 0 0 {name=lt1b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5800 800 0 0 {name=CLAD4
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} 5800 770 0 0 {name=lt2a sig_type=std_logic lab=LAD4}
C {lab_pin.sym} 5800 830 0 0 {name=lt2b sig_type=std_logic lab=VSS}
