* mirror_hvn bench check: two output devices at the diode's gate voltage and Vds = VDD/2, 1 nA at tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 25
.param vdd=0.9
vs s 0 0
vg g 0 {vdd/2}
vgd g d 0
xm d g s s sg13_hv_nmos w=2u l=5u ng=1
.control
dc vg 0 0.8 0.25m
meas dc vg_diode when vgd#branch=1n
let vgd_out = vg_diode - 0.45
set vg_diode = "$&vg_diode"
set vgd_out = "$&vgd_out"
alter vg dc = $vg_diode
op
let id_diode = vgd#branch
set id_diode = "$&id_diode"
alter vgd dc = $vgd_out
op
let single_ratio_error_pct = (2*vgd#branch/$id_diode - 1)*100
print single_ratio_error_pct
.endc
.end
