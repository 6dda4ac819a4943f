* Candidate cells of the mirror study, from `python3 study/mirrors.py -j 4`
* hvn_a: 2 units of 1 x 10/10
.subckt hvn_a IN OUT VSS
xMA0_0 IN IN VSS VSS sg13_hv_nmos w=10u l=10u ng=1
xMA1_0 IN IN VSS VSS sg13_hv_nmos w=10u l=10u ng=1
xMB0_0 OUT IN VSS VSS sg13_hv_nmos w=10u l=10u ng=1
xMB1_0 OUT IN VSS VSS sg13_hv_nmos w=10u l=10u ng=1
.ends hvn_a

* hvn_b: 2 units of 2 x 10/10
.subckt hvn_b IN OUT VSS
xMA0_0 MA0_1 IN VSS VSS sg13_hv_nmos w=10u l=10u ng=1
xMA0_1 IN IN MA0_1 VSS sg13_hv_nmos w=10u l=10u ng=1
xMA1_0 MA1_1 IN VSS VSS sg13_hv_nmos w=10u l=10u ng=1
xMA1_1 IN IN MA1_1 VSS sg13_hv_nmos w=10u l=10u ng=1
xMB0_0 MB0_1 IN VSS VSS sg13_hv_nmos w=10u l=10u ng=1
xMB0_1 OUT IN MB0_1 VSS sg13_hv_nmos w=10u l=10u ng=1
xMB1_0 MB1_1 IN VSS VSS sg13_hv_nmos w=10u l=10u ng=1
xMB1_1 OUT IN MB1_1 VSS sg13_hv_nmos w=10u l=10u ng=1
.ends hvn_b

* hvn_c: 2 units of 2 x 9/10
.subckt hvn_c IN OUT VSS
xMA0_0 MA0_1 IN VSS VSS sg13_hv_nmos w=9u l=10u ng=1
xMA0_1 IN IN MA0_1 VSS sg13_hv_nmos w=9u l=10u ng=1
xMA1_0 MA1_1 IN VSS VSS sg13_hv_nmos w=9u l=10u ng=1
xMA1_1 IN IN MA1_1 VSS sg13_hv_nmos w=9u l=10u ng=1
xMB0_0 MB0_1 IN VSS VSS sg13_hv_nmos w=9u l=10u ng=1
xMB0_1 OUT IN MB0_1 VSS sg13_hv_nmos w=9u l=10u ng=1
xMB1_0 MB1_1 IN VSS VSS sg13_hv_nmos w=9u l=10u ng=1
xMB1_1 OUT IN MB1_1 VSS sg13_hv_nmos w=9u l=10u ng=1
.ends hvn_c

* hvn_d: 2 units of 2 x 8.5/10
.subckt hvn_d IN OUT VSS
xMA0_0 MA0_1 IN VSS VSS sg13_hv_nmos w=8.5u l=10u ng=1
xMA0_1 IN IN MA0_1 VSS sg13_hv_nmos w=8.5u l=10u ng=1
xMA1_0 MA1_1 IN VSS VSS sg13_hv_nmos w=8.5u l=10u ng=1
xMA1_1 IN IN MA1_1 VSS sg13_hv_nmos w=8.5u l=10u ng=1
xMB0_0 MB0_1 IN VSS VSS sg13_hv_nmos w=8.5u l=10u ng=1
xMB0_1 OUT IN MB0_1 VSS sg13_hv_nmos w=8.5u l=10u ng=1
xMB1_0 MB1_1 IN VSS VSS sg13_hv_nmos w=8.5u l=10u ng=1
xMB1_1 OUT IN MB1_1 VSS sg13_hv_nmos w=8.5u l=10u ng=1
.ends hvn_d

* hvn_e: 2 units of 3 x 6/10
.subckt hvn_e IN OUT VSS
xMA0_0 MA0_1 IN VSS VSS sg13_hv_nmos w=6u l=10u ng=1
xMA0_1 MA0_2 IN MA0_1 VSS sg13_hv_nmos w=6u l=10u ng=1
xMA0_2 IN IN MA0_2 VSS sg13_hv_nmos w=6u l=10u ng=1
xMA1_0 MA1_1 IN VSS VSS sg13_hv_nmos w=6u l=10u ng=1
xMA1_1 MA1_2 IN MA1_1 VSS sg13_hv_nmos w=6u l=10u ng=1
xMA1_2 IN IN MA1_2 VSS sg13_hv_nmos w=6u l=10u ng=1
xMB0_0 MB0_1 IN VSS VSS sg13_hv_nmos w=6u l=10u ng=1
xMB0_1 MB0_2 IN MB0_1 VSS sg13_hv_nmos w=6u l=10u ng=1
xMB0_2 OUT IN MB0_2 VSS sg13_hv_nmos w=6u l=10u ng=1
xMB1_0 MB1_1 IN VSS VSS sg13_hv_nmos w=6u l=10u ng=1
xMB1_1 MB1_2 IN MB1_1 VSS sg13_hv_nmos w=6u l=10u ng=1
xMB1_2 OUT IN MB1_2 VSS sg13_hv_nmos w=6u l=10u ng=1
.ends hvn_e

* hvn_f: 2 units of 1 x 10/10, 2 fingers
.subckt hvn_f IN OUT VSS
xMA0_0 IN IN VSS VSS sg13_hv_nmos w=20u l=10u ng=2
xMA1_0 IN IN VSS VSS sg13_hv_nmos w=20u l=10u ng=2
xMB0_0 OUT IN VSS VSS sg13_hv_nmos w=20u l=10u ng=2
xMB1_0 OUT IN VSS VSS sg13_hv_nmos w=20u l=10u ng=2
.ends hvn_f

* hvn_g: 4 units of 1 x 10/9
.subckt hvn_g IN OUT VSS
xMA0_0 IN IN VSS VSS sg13_hv_nmos w=10u l=9u ng=1
xMA1_0 IN IN VSS VSS sg13_hv_nmos w=10u l=9u ng=1
xMA2_0 IN IN VSS VSS sg13_hv_nmos w=10u l=9u ng=1
xMA3_0 IN IN VSS VSS sg13_hv_nmos w=10u l=9u ng=1
xMB0_0 OUT IN VSS VSS sg13_hv_nmos w=10u l=9u ng=1
xMB1_0 OUT IN VSS VSS sg13_hv_nmos w=10u l=9u ng=1
xMB2_0 OUT IN VSS VSS sg13_hv_nmos w=10u l=9u ng=1
xMB3_0 OUT IN VSS VSS sg13_hv_nmos w=10u l=9u ng=1
.ends hvn_g

* hvn_h: 2 units of 1 x 10/4.5, 4 fingers
.subckt hvn_h IN OUT VSS
xMA0_0 IN IN VSS VSS sg13_hv_nmos w=40u l=4.5u ng=4
xMA1_0 IN IN VSS VSS sg13_hv_nmos w=40u l=4.5u ng=4
xMB0_0 OUT IN VSS VSS sg13_hv_nmos w=40u l=4.5u ng=4
xMB1_0 OUT IN VSS VSS sg13_hv_nmos w=40u l=4.5u ng=4
.ends hvn_h

* hvp_a: 2 units of 1 x 5/10
.subckt hvp_a IN OUT VDD
xMA0_0 IN IN VDD VDD sg13_hv_pmos w=5u l=10u ng=1
xMA1_0 IN IN VDD VDD sg13_hv_pmos w=5u l=10u ng=1
xMB0_0 OUT IN VDD VDD sg13_hv_pmos w=5u l=10u ng=1
xMB1_0 OUT IN VDD VDD sg13_hv_pmos w=5u l=10u ng=1
.ends hvp_a

* hvp_b: 2 units of 1 x 10/6
.subckt hvp_b IN OUT VDD
xMA0_0 IN IN VDD VDD sg13_hv_pmos w=10u l=6u ng=1
xMA1_0 IN IN VDD VDD sg13_hv_pmos w=10u l=6u ng=1
xMB0_0 OUT IN VDD VDD sg13_hv_pmos w=10u l=6u ng=1
xMB1_0 OUT IN VDD VDD sg13_hv_pmos w=10u l=6u ng=1
.ends hvp_b

* hvp_c: 2 units of 1 x 6/10
.subckt hvp_c IN OUT VDD
xMA0_0 IN IN VDD VDD sg13_hv_pmos w=6u l=10u ng=1
xMA1_0 IN IN VDD VDD sg13_hv_pmos w=6u l=10u ng=1
xMB0_0 OUT IN VDD VDD sg13_hv_pmos w=6u l=10u ng=1
xMB1_0 OUT IN VDD VDD sg13_hv_pmos w=6u l=10u ng=1
.ends hvp_c

* hvp_d: 2 units of 1 x 10/7
.subckt hvp_d IN OUT VDD
xMA0_0 IN IN VDD VDD sg13_hv_pmos w=10u l=7u ng=1
xMA1_0 IN IN VDD VDD sg13_hv_pmos w=10u l=7u ng=1
xMB0_0 OUT IN VDD VDD sg13_hv_pmos w=10u l=7u ng=1
xMB1_0 OUT IN VDD VDD sg13_hv_pmos w=10u l=7u ng=1
.ends hvp_d

* hvp_e: 2 units of 1 x 10/3, 2 fingers
.subckt hvp_e IN OUT VDD
xMA0_0 IN IN VDD VDD sg13_hv_pmos w=20u l=3u ng=2
xMA1_0 IN IN VDD VDD sg13_hv_pmos w=20u l=3u ng=2
xMB0_0 OUT IN VDD VDD sg13_hv_pmos w=20u l=3u ng=2
xMB1_0 OUT IN VDD VDD sg13_hv_pmos w=20u l=3u ng=2
.ends hvp_e

* hvp_f: 4 units of 1 x 6/6
.subckt hvp_f IN OUT VDD
xMA0_0 IN IN VDD VDD sg13_hv_pmos w=6u l=6u ng=1
xMA1_0 IN IN VDD VDD sg13_hv_pmos w=6u l=6u ng=1
xMA2_0 IN IN VDD VDD sg13_hv_pmos w=6u l=6u ng=1
xMA3_0 IN IN VDD VDD sg13_hv_pmos w=6u l=6u ng=1
xMB0_0 OUT IN VDD VDD sg13_hv_pmos w=6u l=6u ng=1
xMB1_0 OUT IN VDD VDD sg13_hv_pmos w=6u l=6u ng=1
xMB2_0 OUT IN VDD VDD sg13_hv_pmos w=6u l=6u ng=1
xMB3_0 OUT IN VDD VDD sg13_hv_pmos w=6u l=6u ng=1
.ends hvp_f

* hvp_g: 2 units of 2 x 3/10
.subckt hvp_g IN OUT VDD
xMA0_0 MA0_1 IN VDD VDD sg13_hv_pmos w=3u l=10u ng=1
xMA0_1 IN IN MA0_1 VDD sg13_hv_pmos w=3u l=10u ng=1
xMA1_0 MA1_1 IN VDD VDD sg13_hv_pmos w=3u l=10u ng=1
xMA1_1 IN IN MA1_1 VDD sg13_hv_pmos w=3u l=10u ng=1
xMB0_0 MB0_1 IN VDD VDD sg13_hv_pmos w=3u l=10u ng=1
xMB0_1 OUT IN MB0_1 VDD sg13_hv_pmos w=3u l=10u ng=1
xMB1_0 MB1_1 IN VDD VDD sg13_hv_pmos w=3u l=10u ng=1
xMB1_1 OUT IN MB1_1 VDD sg13_hv_pmos w=3u l=10u ng=1
.ends hvp_g

* plain_2x2: 1 units of 1 x 2/2
.subckt plain_2x2 IN OUT VSS
xMA0_0 IN IN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
xMB0_0 OUT IN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
.ends plain_2x2

* parallel: 3 units of 1 x 5/10, cascode 1 x 0.5/10
.subckt parallel IN OUT VSS
xMA0_0 XA XA VSS VSS sg13_lv_nmos w=5u l=10u ng=1
xMCA0_0 IN IN XA VSS sg13_lv_nmos w=0.5u l=10u ng=1
xMA1_0 XA XA VSS VSS sg13_lv_nmos w=5u l=10u ng=1
xMCA1_0 IN IN XA VSS sg13_lv_nmos w=0.5u l=10u ng=1
xMA2_0 XA XA VSS VSS sg13_lv_nmos w=5u l=10u ng=1
xMCA2_0 IN IN XA VSS sg13_lv_nmos w=0.5u l=10u ng=1
xMB0_0 XB XA VSS VSS sg13_lv_nmos w=5u l=10u ng=1
xMCB0_0 OUT IN XB VSS sg13_lv_nmos w=0.5u l=10u ng=1
xMB1_0 XB XA VSS VSS sg13_lv_nmos w=5u l=10u ng=1
xMCB1_0 OUT IN XB VSS sg13_lv_nmos w=0.5u l=10u ng=1
xMB2_0 XB XA VSS VSS sg13_lv_nmos w=5u l=10u ng=1
xMCB2_0 OUT IN XB VSS sg13_lv_nmos w=0.5u l=10u ng=1
.ends parallel

* series_1u: 1 units of 3 x 5/10, cascode 3 x 0.5/10
.subckt series_1u IN OUT VSS
xMA0_0 MA0_1 XA VSS VSS sg13_lv_nmos w=5u l=10u ng=1
xMA0_1 MA0_2 XA MA0_1 VSS sg13_lv_nmos w=5u l=10u ng=1
xMA0_2 XA XA MA0_2 VSS sg13_lv_nmos w=5u l=10u ng=1
xMCA0_0 MCA0_1 IN XA VSS sg13_lv_nmos w=0.5u l=10u ng=1
xMCA0_1 MCA0_2 IN MCA0_1 VSS sg13_lv_nmos w=0.5u l=10u ng=1
xMCA0_2 IN IN MCA0_2 VSS sg13_lv_nmos w=0.5u l=10u ng=1
xMB0_0 MB0_1 XA VSS VSS sg13_lv_nmos w=5u l=10u ng=1
xMB0_1 MB0_2 XA MB0_1 VSS sg13_lv_nmos w=5u l=10u ng=1
xMB0_2 XB XA MB0_2 VSS sg13_lv_nmos w=5u l=10u ng=1
xMCB0_0 MCB0_1 IN XB VSS sg13_lv_nmos w=0.5u l=10u ng=1
xMCB0_1 MCB0_2 IN MCB0_1 VSS sg13_lv_nmos w=0.5u l=10u ng=1
xMCB0_2 OUT IN MCB0_2 VSS sg13_lv_nmos w=0.5u l=10u ng=1
.ends series_1u

* a: 2 units of 3 x 2.5/10, cascode 3 x 0.25/10
.subckt a IN OUT VSS
xMA0_0 MA0_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA0_1 MA0_2 XA MA0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA0_2 XA XA MA0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA0_0 MCA0_1 IN XA VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCA0_1 MCA0_2 IN MCA0_1 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCA0_2 IN IN MCA0_2 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMA1_0 MA1_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_1 MA1_2 XA MA1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_2 XA XA MA1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA1_0 MCA1_1 IN XA VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCA1_1 MCA1_2 IN MCA1_1 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCA1_2 IN IN MCA1_2 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMB0_0 MB0_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_1 MB0_2 XA MB0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_2 XB XA MB0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB0_0 MCB0_1 IN XB VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCB0_1 MCB0_2 IN MCB0_1 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCB0_2 OUT IN MCB0_2 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMB1_0 MB1_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_1 MB1_2 XA MB1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_2 XB XA MB1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB1_0 MCB1_1 IN XB VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCB1_1 MCB1_2 IN MCB1_1 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCB1_2 OUT IN MCB1_2 VSS sg13_lv_nmos w=0.25u l=10u ng=1
.ends a

* b: 2 units of 3 x 2.5/10, cascode 3 x 0.5/10
.subckt b IN OUT VSS
xMA0_0 MA0_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA0_1 MA0_2 XA MA0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA0_2 XA XA MA0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA0_0 MCA0_1 IN XA VSS sg13_lv_nmos w=0.5u l=10u ng=1
xMCA0_1 MCA0_2 IN MCA0_1 VSS sg13_lv_nmos w=0.5u l=10u ng=1
xMCA0_2 IN IN MCA0_2 VSS sg13_lv_nmos w=0.5u l=10u ng=1
xMA1_0 MA1_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_1 MA1_2 XA MA1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_2 XA XA MA1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA1_0 MCA1_1 IN XA VSS sg13_lv_nmos w=0.5u l=10u ng=1
xMCA1_1 MCA1_2 IN MCA1_1 VSS sg13_lv_nmos w=0.5u l=10u ng=1
xMCA1_2 IN IN MCA1_2 VSS sg13_lv_nmos w=0.5u l=10u ng=1
xMB0_0 MB0_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_1 MB0_2 XA MB0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_2 XB XA MB0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB0_0 MCB0_1 IN XB VSS sg13_lv_nmos w=0.5u l=10u ng=1
xMCB0_1 MCB0_2 IN MCB0_1 VSS sg13_lv_nmos w=0.5u l=10u ng=1
xMCB0_2 OUT IN MCB0_2 VSS sg13_lv_nmos w=0.5u l=10u ng=1
xMB1_0 MB1_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_1 MB1_2 XA MB1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_2 XB XA MB1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB1_0 MCB1_1 IN XB VSS sg13_lv_nmos w=0.5u l=10u ng=1
xMCB1_1 MCB1_2 IN MCB1_1 VSS sg13_lv_nmos w=0.5u l=10u ng=1
xMCB1_2 OUT IN MCB1_2 VSS sg13_lv_nmos w=0.5u l=10u ng=1
.ends b

* b_1u: 2 units of 3 x 2.5/10, cascode 3 x 1/10
.subckt b_1u IN OUT VSS
xMA0_0 MA0_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA0_1 MA0_2 XA MA0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA0_2 XA XA MA0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA0_0 MCA0_1 IN XA VSS sg13_lv_nmos w=1u l=10u ng=1
xMCA0_1 MCA0_2 IN MCA0_1 VSS sg13_lv_nmos w=1u l=10u ng=1
xMCA0_2 IN IN MCA0_2 VSS sg13_lv_nmos w=1u l=10u ng=1
xMA1_0 MA1_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_1 MA1_2 XA MA1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_2 XA XA MA1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA1_0 MCA1_1 IN XA VSS sg13_lv_nmos w=1u l=10u ng=1
xMCA1_1 MCA1_2 IN MCA1_1 VSS sg13_lv_nmos w=1u l=10u ng=1
xMCA1_2 IN IN MCA1_2 VSS sg13_lv_nmos w=1u l=10u ng=1
xMB0_0 MB0_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_1 MB0_2 XA MB0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_2 XB XA MB0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB0_0 MCB0_1 IN XB VSS sg13_lv_nmos w=1u l=10u ng=1
xMCB0_1 MCB0_2 IN MCB0_1 VSS sg13_lv_nmos w=1u l=10u ng=1
xMCB0_2 OUT IN MCB0_2 VSS sg13_lv_nmos w=1u l=10u ng=1
xMB1_0 MB1_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_1 MB1_2 XA MB1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_2 XB XA MB1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB1_0 MCB1_1 IN XB VSS sg13_lv_nmos w=1u l=10u ng=1
xMCB1_1 MCB1_2 IN MCB1_1 VSS sg13_lv_nmos w=1u l=10u ng=1
xMCB1_2 OUT IN MCB1_2 VSS sg13_lv_nmos w=1u l=10u ng=1
.ends b_1u

* c3: 2 units of 3 x 2.5/10, cascode 3 x 2.5/10
.subckt c3 IN OUT VSS
xMA0_0 MA0_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA0_1 MA0_2 XA MA0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA0_2 XA XA MA0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA0_0 MCA0_1 IN XA VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA0_1 MCA0_2 IN MCA0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA0_2 IN IN MCA0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_0 MA1_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_1 MA1_2 XA MA1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_2 XA XA MA1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA1_0 MCA1_1 IN XA VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA1_1 MCA1_2 IN MCA1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA1_2 IN IN MCA1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_0 MB0_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_1 MB0_2 XA MB0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_2 XB XA MB0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB0_0 MCB0_1 IN XB VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB0_1 MCB0_2 IN MCB0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB0_2 OUT IN MCB0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_0 MB1_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_1 MB1_2 XA MB1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_2 XB XA MB1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB1_0 MCB1_1 IN XB VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB1_1 MCB1_2 IN MCB1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB1_2 OUT IN MCB1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
.ends c3

* c4: 2 units of 3 x 2.5/10, cascode 4 x 2.5/10
.subckt c4 IN OUT VSS
xMA0_0 MA0_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA0_1 MA0_2 XA MA0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA0_2 XA XA MA0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA0_0 MCA0_1 IN XA VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA0_1 MCA0_2 IN MCA0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA0_2 MCA0_3 IN MCA0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA0_3 IN IN MCA0_3 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_0 MA1_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_1 MA1_2 XA MA1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_2 XA XA MA1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA1_0 MCA1_1 IN XA VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA1_1 MCA1_2 IN MCA1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA1_2 MCA1_3 IN MCA1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA1_3 IN IN MCA1_3 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_0 MB0_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_1 MB0_2 XA MB0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_2 XB XA MB0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB0_0 MCB0_1 IN XB VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB0_1 MCB0_2 IN MCB0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB0_2 MCB0_3 IN MCB0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB0_3 OUT IN MCB0_3 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_0 MB1_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_1 MB1_2 XA MB1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_2 XB XA MB1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB1_0 MCB1_1 IN XB VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB1_1 MCB1_2 IN MCB1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB1_2 MCB1_3 IN MCB1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB1_3 OUT IN MCB1_3 VSS sg13_lv_nmos w=2.5u l=10u ng=1
.ends c4

* c6: 2 units of 3 x 2.5/10, cascode 6 x 2.5/10
.subckt c6 IN OUT VSS
xMA0_0 MA0_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA0_1 MA0_2 XA MA0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA0_2 XA XA MA0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA0_0 MCA0_1 IN XA VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA0_1 MCA0_2 IN MCA0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA0_2 MCA0_3 IN MCA0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA0_3 MCA0_4 IN MCA0_3 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA0_4 MCA0_5 IN MCA0_4 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA0_5 IN IN MCA0_5 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_0 MA1_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_1 MA1_2 XA MA1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_2 XA XA MA1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA1_0 MCA1_1 IN XA VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA1_1 MCA1_2 IN MCA1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA1_2 MCA1_3 IN MCA1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA1_3 MCA1_4 IN MCA1_3 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA1_4 MCA1_5 IN MCA1_4 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA1_5 IN IN MCA1_5 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_0 MB0_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_1 MB0_2 XA MB0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_2 XB XA MB0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB0_0 MCB0_1 IN XB VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB0_1 MCB0_2 IN MCB0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB0_2 MCB0_3 IN MCB0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB0_3 MCB0_4 IN MCB0_3 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB0_4 MCB0_5 IN MCB0_4 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB0_5 OUT IN MCB0_5 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_0 MB1_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_1 MB1_2 XA MB1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_2 XB XA MB1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB1_0 MCB1_1 IN XB VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB1_1 MCB1_2 IN MCB1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB1_2 MCB1_3 IN MCB1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB1_3 MCB1_4 IN MCB1_3 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB1_4 MCB1_5 IN MCB1_4 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB1_5 OUT IN MCB1_5 VSS sg13_lv_nmos w=2.5u l=10u ng=1
.ends c6

* d_same4: 2 units of 4 x 2.5/10, cascode 4 x 2.5/10
.subckt d_same4 IN OUT VSS
xMA0_0 MA0_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA0_1 MA0_2 XA MA0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA0_2 MA0_3 XA MA0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA0_3 XA XA MA0_3 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA0_0 MCA0_1 IN XA VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA0_1 MCA0_2 IN MCA0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA0_2 MCA0_3 IN MCA0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA0_3 IN IN MCA0_3 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_0 MA1_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_1 MA1_2 XA MA1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_2 MA1_3 XA MA1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_3 XA XA MA1_3 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA1_0 MCA1_1 IN XA VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA1_1 MCA1_2 IN MCA1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA1_2 MCA1_3 IN MCA1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA1_3 IN IN MCA1_3 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_0 MB0_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_1 MB0_2 XA MB0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_2 MB0_3 XA MB0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_3 XB XA MB0_3 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB0_0 MCB0_1 IN XB VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB0_1 MCB0_2 IN MCB0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB0_2 MCB0_3 IN MCB0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB0_3 OUT IN MCB0_3 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_0 MB1_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_1 MB1_2 XA MB1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_2 MB1_3 XA MB1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_3 XB XA MB1_3 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB1_0 MCB1_1 IN XB VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB1_1 MCB1_2 IN MCB1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB1_2 MCB1_3 IN MCB1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB1_3 OUT IN MCB1_3 VSS sg13_lv_nmos w=2.5u l=10u ng=1
.ends d_same4

* d_narrow: 2 units of 3 x 2.5/10, cascode 3 x 0.15/10
.subckt d_narrow IN OUT VSS
xMA0_0 MA0_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA0_1 MA0_2 XA MA0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA0_2 XA XA MA0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA0_0 MCA0_1 IN XA VSS sg13_lv_nmos w=0.15u l=10u ng=1
xMCA0_1 MCA0_2 IN MCA0_1 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xMCA0_2 IN IN MCA0_2 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xMA1_0 MA1_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_1 MA1_2 XA MA1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_2 XA XA MA1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA1_0 MCA1_1 IN XA VSS sg13_lv_nmos w=0.15u l=10u ng=1
xMCA1_1 MCA1_2 IN MCA1_1 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xMCA1_2 IN IN MCA1_2 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xMB0_0 MB0_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_1 MB0_2 XA MB0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_2 XB XA MB0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB0_0 MCB0_1 IN XB VSS sg13_lv_nmos w=0.15u l=10u ng=1
xMCB0_1 MCB0_2 IN MCB0_1 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xMCB0_2 OUT IN MCB0_2 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xMB1_0 MB1_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_1 MB1_2 XA MB1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_2 XB XA MB1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB1_0 MCB1_1 IN XB VSS sg13_lv_nmos w=0.15u l=10u ng=1
xMCB1_1 MCB1_2 IN MCB1_1 VSS sg13_lv_nmos w=0.15u l=10u ng=1
xMCB1_2 OUT IN MCB1_2 VSS sg13_lv_nmos w=0.15u l=10u ng=1
.ends d_narrow

* d_lower2u: 2 units of 3 x 2/10, cascode 3 x 0.25/10
.subckt d_lower2u IN OUT VSS
xMA0_0 MA0_1 XA VSS VSS sg13_lv_nmos w=2u l=10u ng=1
xMA0_1 MA0_2 XA MA0_1 VSS sg13_lv_nmos w=2u l=10u ng=1
xMA0_2 XA XA MA0_2 VSS sg13_lv_nmos w=2u l=10u ng=1
xMCA0_0 MCA0_1 IN XA VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCA0_1 MCA0_2 IN MCA0_1 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCA0_2 IN IN MCA0_2 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMA1_0 MA1_1 XA VSS VSS sg13_lv_nmos w=2u l=10u ng=1
xMA1_1 MA1_2 XA MA1_1 VSS sg13_lv_nmos w=2u l=10u ng=1
xMA1_2 XA XA MA1_2 VSS sg13_lv_nmos w=2u l=10u ng=1
xMCA1_0 MCA1_1 IN XA VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCA1_1 MCA1_2 IN MCA1_1 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCA1_2 IN IN MCA1_2 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMB0_0 MB0_1 XA VSS VSS sg13_lv_nmos w=2u l=10u ng=1
xMB0_1 MB0_2 XA MB0_1 VSS sg13_lv_nmos w=2u l=10u ng=1
xMB0_2 XB XA MB0_2 VSS sg13_lv_nmos w=2u l=10u ng=1
xMCB0_0 MCB0_1 IN XB VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCB0_1 MCB0_2 IN MCB0_1 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCB0_2 OUT IN MCB0_2 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMB1_0 MB1_1 XA VSS VSS sg13_lv_nmos w=2u l=10u ng=1
xMB1_1 MB1_2 XA MB1_1 VSS sg13_lv_nmos w=2u l=10u ng=1
xMB1_2 XB XA MB1_2 VSS sg13_lv_nmos w=2u l=10u ng=1
xMCB1_0 MCB1_1 IN XB VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCB1_1 MCB1_2 IN MCB1_1 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCB1_2 OUT IN MCB1_2 VSS sg13_lv_nmos w=0.25u l=10u ng=1
.ends d_lower2u

* d_long: 2 units of 3 x 2.5/10, cascode 6 x 0.25/10
.subckt d_long IN OUT VSS
xMA0_0 MA0_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA0_1 MA0_2 XA MA0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA0_2 XA XA MA0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA0_0 MCA0_1 IN XA VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCA0_1 MCA0_2 IN MCA0_1 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCA0_2 MCA0_3 IN MCA0_2 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCA0_3 MCA0_4 IN MCA0_3 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCA0_4 MCA0_5 IN MCA0_4 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCA0_5 IN IN MCA0_5 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMA1_0 MA1_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_1 MA1_2 XA MA1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMA1_2 XA XA MA1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCA1_0 MCA1_1 IN XA VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCA1_1 MCA1_2 IN MCA1_1 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCA1_2 MCA1_3 IN MCA1_2 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCA1_3 MCA1_4 IN MCA1_3 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCA1_4 MCA1_5 IN MCA1_4 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCA1_5 IN IN MCA1_5 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMB0_0 MB0_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_1 MB0_2 XA MB0_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB0_2 XB XA MB0_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB0_0 MCB0_1 IN XB VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCB0_1 MCB0_2 IN MCB0_1 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCB0_2 MCB0_3 IN MCB0_2 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCB0_3 MCB0_4 IN MCB0_3 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCB0_4 MCB0_5 IN MCB0_4 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCB0_5 OUT IN MCB0_5 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMB1_0 MB1_1 XA VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_1 MB1_2 XA MB1_1 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMB1_2 XB XA MB1_2 VSS sg13_lv_nmos w=2.5u l=10u ng=1
xMCB1_0 MCB1_1 IN XB VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCB1_1 MCB1_2 IN MCB1_1 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCB1_2 MCB1_3 IN MCB1_2 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCB1_3 MCB1_4 IN MCB1_3 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCB1_4 MCB1_5 IN MCB1_4 VSS sg13_lv_nmos w=0.25u l=10u ng=1
xMCB1_5 OUT IN MCB1_5 VSS sg13_lv_nmos w=0.25u l=10u ng=1
.ends d_long
