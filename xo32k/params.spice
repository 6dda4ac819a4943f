* xo32k sizing, written by python3 -m xo32k.sizing --write; edit xo32k/sizing.py instead
* least leakage margin: slicer_trip_gate at ff_hot, 1.55 times under a tenth of its current
.param xo_f4k=4096
.param xo_tap=3
.param xo_ks=8
.param xo_kp=40
.param xo_csc_side=13.36u
.param xo_cramp_side=3.06u
.param xo_cpw_side=2.75u
.param xo_rm=70000
.param xo_cm=3e-15
.param xo_lm=7863.56
.param xo_c0=1.35e-12
.param xo_cpad=5e-13
.param xo_cx=7.5e-13
.param xo_amp=0.123681
.param xo_vdc=-0.0263195
.param xo_im=5.9841e-08
