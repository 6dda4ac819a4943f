v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_pulsegen, drawn by xo32k/draw_pulsegen.py} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=CLK32K}
C {ipin.sym} -200 120 0 0 {name=p4 lab=INJ}
C {ipin.sym} -200 160 0 0 {name=p5 lab=START}
C {iopin.sym} -200 200 0 0 {name=p6 lab=IBP}
C {ipin.sym} -200 240 0 0 {name=p7 lab=VTAP}
C {opin.sym} -200 280 0 0 {name=p8 lab=GP}
C {opin.sym} -200 320 0 0 {name=p9 lab=GV}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB0 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_MB0_D lab=IBP}
C {lab_pin.sym} -20 0 0 0 {name=l_MB0_G lab=IBP}
C {lab_pin.sym} 20 -30 0 0 {name=l_MB0_S lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_MB0_B lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=MK w=\{xo_kp*0.5*1e-6\} l=20u ng=\{xo_kp\} m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l_MK_D lab=KD}
C {lab_pin.sym} 340 0 0 0 {name=l_MK_G lab=IBP}
C {lab_pin.sym} 380 -30 0 0 {name=l_MK_S lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l_MK_B lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MSK w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l_MSK_D lab=CPW}
C {lab_pin.sym} 700 0 0 0 {name=l_MSK_G lab=RUNB}
C {lab_pin.sym} 740 -30 0 0 {name=l_MSK_S lab=KD}
C {lab_pin.sym} 740 0 0 0 {name=l_MSK_B lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MCR w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l_MCR_D lab=CPW}
C {lab_pin.sym} 1060 0 0 0 {name=l_MCR_G lab=RUNB}
C {lab_pin.sym} 1100 30 0 0 {name=l_MCR_S lab=VSS}
C {lab_pin.sym} 1100 0 0 0 {name=l_MCR_B lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=CPW model=cap_cmim w=\{xo_cpw_side\} l=\{xo_cpw_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l_CPW_c0 lab=CPW}
C {lab_pin.sym} 1440 30 0 0 {name=l_CPW_c1 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MTB w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l_MTB_D lab=NB}
C {lab_pin.sym} 1780 0 0 0 {name=l_MTB_G lab=IBP}
C {lab_pin.sym} 1820 -30 0 0 {name=l_MTB_S lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l_MTB_B lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 0 0 0 {name=MND w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=l_MND_D lab=NB}
C {lab_pin.sym} 2140 0 0 0 {name=l_MND_G lab=NB}
C {lab_pin.sym} 2180 30 0 0 {name=l_MND_S lab=VSS}
C {lab_pin.sym} 2180 0 0 0 {name=l_MND_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 0 0 0 {name=MNT w=40u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 0 {name=l_MNT_D lab=TD}
C {lab_pin.sym} 2500 0 0 0 {name=l_MNT_G lab=NB}
C {lab_pin.sym} 2540 30 0 0 {name=l_MNT_S lab=VSS}
C {lab_pin.sym} 2540 0 0 0 {name=l_MNT_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MNS w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l_MNS_D lab=TAIL}
C {lab_pin.sym} -20 240 0 0 {name=l_MNS_G lab=RUN}
C {lab_pin.sym} 20 270 0 0 {name=l_MNS_S lab=TD}
C {lab_pin.sym} 20 240 0 0 {name=l_MNS_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 240 0 0 {name=M1 w=4u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 210 0 0 {name=l_M1_D lab=XD}
C {lab_pin.sym} 340 240 0 0 {name=l_M1_G lab=VTAP}
C {lab_pin.sym} 380 270 0 0 {name=l_M1_S lab=TAIL}
C {lab_pin.sym} 380 240 0 0 {name=l_M1_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 240 0 0 {name=M2 w=4u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 0 {name=l_M2_D lab=X}
C {lab_pin.sym} 700 240 0 0 {name=l_M2_G lab=CPW}
C {lab_pin.sym} 740 270 0 0 {name=l_M2_S lab=TAIL}
C {lab_pin.sym} 740 240 0 0 {name=l_M2_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 240 0 0 {name=MLD w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 270 0 0 {name=l_MLD_D lab=XD}
C {lab_pin.sym} 1060 240 0 0 {name=l_MLD_G lab=XD}
C {lab_pin.sym} 1100 210 0 0 {name=l_MLD_S lab=VDD}
C {lab_pin.sym} 1100 240 0 0 {name=l_MLD_B lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 240 0 0 {name=MLO w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 270 0 0 {name=l_MLO_D lab=X}
C {lab_pin.sym} 1420 240 0 0 {name=l_MLO_G lab=XD}
C {lab_pin.sym} 1460 210 0 0 {name=l_MLO_S lab=VDD}
C {lab_pin.sym} 1460 240 0 0 {name=l_MLO_B lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 240 0 0 {name=MXR w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l_MXR_D lab=X}
C {lab_pin.sym} 1780 240 0 0 {name=l_MXR_G lab=RUN}
C {lab_pin.sym} 1820 210 0 0 {name=l_MXR_S lab=VDD}
C {lab_pin.sym} 1820 240 0 0 {name=l_MXR_B lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 240 0 0 {name=MXDR w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 270 0 0 {name=l_MXDR_D lab=XD}
C {lab_pin.sym} 2140 240 0 0 {name=l_MXDR_G lab=RUN}
C {lab_pin.sym} 2180 210 0 0 {name=l_MXDR_S lab=VDD}
C {lab_pin.sym} 2180 240 0 0 {name=l_MXDR_B lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 240 0 0 {name=MP2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 270 0 0 {name=l_MP2_D lab=Z}
C {lab_pin.sym} 2500 240 0 0 {name=l_MP2_G lab=X}
C {lab_pin.sym} 2540 210 0 0 {name=l_MP2_S lab=VDD}
C {lab_pin.sym} 2540 240 0 0 {name=l_MP2_B lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MN2 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l_MN2_D lab=Z}
C {lab_pin.sym} -20 480 0 0 {name=l_MN2_G lab=NB}
C {lab_pin.sym} 20 510 0 0 {name=l_MN2_S lab=VSS}
C {lab_pin.sym} 20 480 0 0 {name=l_MN2_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 480 0 0 {name=MZR w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 450 0 0 {name=l_MZR_D lab=Z}
C {lab_pin.sym} 340 480 0 0 {name=l_MZR_G lab=RUNB}
C {lab_pin.sym} 380 510 0 0 {name=l_MZR_S lab=VSS}
C {lab_pin.sym} 380 480 0 0 {name=l_MZR_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 480 0 0 {name=MF w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 0 {name=l_MF_D lab=X}
C {lab_pin.sym} 700 480 0 0 {name=l_MF_G lab=Z}
C {lab_pin.sym} 740 510 0 0 {name=l_MF_S lab=F}
C {lab_pin.sym} 740 480 0 0 {name=l_MF_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 480 0 0 {name=MFE w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 450 0 0 {name=l_MFE_D lab=F}
C {lab_pin.sym} 1060 480 0 0 {name=l_MFE_G lab=RUN}
C {lab_pin.sym} 1100 510 0 0 {name=l_MFE_S lab=VSS}
C {lab_pin.sym} 1100 480 0 0 {name=l_MFE_B lab=VSS}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1440 480 0 0 {name=XCLKP VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1380 460 0 0 {name=l_XCLKP_A lab=CLK32K}
C {lab_pin.sym} 1380 500 0 0 {name=l_XCLKP_B lab=INJ}
C {lab_pin.sym} 1500 480 0 0 {name=l_XCLKP_X lab=CLKP}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1800 480 0 0 {name=XCLKV VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1740 460 0 0 {name=l_XCLKV_A lab=CLK32K}
C {lab_pin.sym} 1740 500 0 0 {name=l_XCLKV_B lab=ARMB}
C {lab_pin.sym} 1860 480 0 0 {name=l_XCLKV_Y lab=CLKV}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2160 480 0 0 {name=XPP VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2070 460 0 0 {name=l_XPP_CLK lab=CLKP}
C {lab_pin.sym} 2070 480 0 0 {name=l_XPP_D lab=VDD}
C {lab_pin.sym} 2070 500 0 0 {name=l_XPP_RESET_B lab=RSTB}
C {lab_pin.sym} 2250 460 0 0 {name=l_XPP_Q lab=PP}
C {lab_pin.sym} 2250 480 0 0 {name=l_XPP_Q_N lab=PPB}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2520 480 0 0 {name=XARM VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2430 460 0 0 {name=l_XARM_CLK lab=PPB}
C {lab_pin.sym} 2430 480 0 0 {name=l_XARM_D lab=VDD}
C {lab_pin.sym} 2430 500 0 0 {name=l_XARM_RESET_B lab=ARMR}
C {lab_pin.sym} 2610 460 0 0 {name=l_XARM_Q lab=ARM}
C {lab_pin.sym} 2610 480 0 0 {name=l_XARM_Q_N lab=ARMB}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 720 0 0 {name=XARMR VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 700 0 0 {name=l_XARMR_A lab=PV}
C {lab_pin.sym} -60 740 0 0 {name=l_XARMR_B lab=START}
C {lab_pin.sym} 60 720 0 0 {name=l_XARMR_Y lab=ARMR}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 360 720 0 0 {name=XPV VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 270 700 0 0 {name=l_XPV_CLK lab=CLKV}
C {lab_pin.sym} 270 720 0 0 {name=l_XPV_D lab=VDD}
C {lab_pin.sym} 270 740 0 0 {name=l_XPV_RESET_B lab=RSTB}
C {lab_pin.sym} 450 700 0 0 {name=l_XPV_Q lab=PV}
C {lab_pin.sym} 450 720 0 0 {name=l_XPV_Q_N lab=PVB}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 720 720 0 0 {name=XRST VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 660 700 0 0 {name=l_XRST_A lab=Z}
C {lab_pin.sym} 660 740 0 0 {name=l_XRST_B lab=START}
C {lab_pin.sym} 780 720 0 0 {name=l_XRST_Y lab=RSTB}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1080 720 0 0 {name=XRUN VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1020 700 0 0 {name=l_XRUN_A lab=PP}
C {lab_pin.sym} 1020 740 0 0 {name=l_XRUN_B lab=PV}
C {lab_pin.sym} 1140 720 0 0 {name=l_XRUN_X lab=RUN}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1440 720 0 0 {name=XRUNB VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1400 720 0 0 {name=l_XRUNB_A lab=RUN}
C {lab_pin.sym} 1480 720 0 0 {name=l_XRUNB_Y lab=RUNB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 720 0 0 {name=XENP VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 720 0 0 {name=l_XENP_A lab=PP}
C {lab_pin.sym} 1840 720 0 0 {name=l_XENP_Y lab=ENBP}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2160 720 0 0 {name=XBBP VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2120 720 0 0 {name=l_XBBP_A lab=ENBP}
C {lab_pin.sym} 2200 720 0 0 {name=l_XBBP_Y lab=BBP}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2520 720 0 0 {name=XENV VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2480 720 0 0 {name=l_XENV_A lab=PV}
C {lab_pin.sym} 2560 720 0 0 {name=l_XENV_Y lab=ENBV}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 960 0 0 {name=XBBV VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 960 0 0 {name=l_XBBV_A lab=ENBV}
C {lab_pin.sym} 40 960 0 0 {name=l_XBBV_Y lab=BBV}
C {sg13g2_pr/cap_cmim.sym} 360 960 0 0 {name=CBP model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 360 930 0 0 {name=l_CBP_c0 lab=BTP}
C {lab_pin.sym} 360 990 0 0 {name=l_CBP_c1 lab=BBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 960 0 0 {name=MPCP w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 990 0 0 {name=l_MPCP_D lab=VDD}
C {lab_pin.sym} 700 960 0 0 {name=l_MPCP_G lab=GP}
C {lab_pin.sym} 740 930 0 0 {name=l_MPCP_S lab=BTP}
C {lab_pin.sym} 740 960 0 0 {name=l_MPCP_B lab=BTP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 960 0 0 {name=MSP w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 990 0 0 {name=l_MSP_D lab=GP}
C {lab_pin.sym} 1060 960 0 0 {name=l_MSP_G lab=ENBP}
C {lab_pin.sym} 1100 930 0 0 {name=l_MSP_S lab=BTP}
C {lab_pin.sym} 1100 960 0 0 {name=l_MSP_B lab=BTP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 960 0 0 {name=MPDP w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 930 0 0 {name=l_MPDP_D lab=GP}
C {lab_pin.sym} 1420 960 0 0 {name=l_MPDP_G lab=ENBP}
C {lab_pin.sym} 1460 990 0 0 {name=l_MPDP_S lab=VSS}
C {lab_pin.sym} 1460 960 0 0 {name=l_MPDP_B lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 960 0 0 {name=CBV model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 930 0 0 {name=l_CBV_c0 lab=BTV}
C {lab_pin.sym} 1800 990 0 0 {name=l_CBV_c1 lab=BBV}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 960 0 0 {name=MPCV w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 990 0 0 {name=l_MPCV_D lab=VDD}
C {lab_pin.sym} 2140 960 0 0 {name=l_MPCV_G lab=GV}
C {lab_pin.sym} 2180 930 0 0 {name=l_MPCV_S lab=BTV}
C {lab_pin.sym} 2180 960 0 0 {name=l_MPCV_B lab=BTV}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 960 0 0 {name=MSV w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 990 0 0 {name=l_MSV_D lab=GV}
C {lab_pin.sym} 2500 960 0 0 {name=l_MSV_G lab=ENBV}
C {lab_pin.sym} 2540 930 0 0 {name=l_MSV_S lab=BTV}
C {lab_pin.sym} 2540 960 0 0 {name=l_MSV_B lab=BTV}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MPDV w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l_MPDV_D lab=GV}
C {lab_pin.sym} -20 1200 0 0 {name=l_MPDV_G lab=ENBV}
C {lab_pin.sym} 20 1230 0 0 {name=l_MPDV_S lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l_MPDV_B lab=VSS}
