* mirror_n bench check: the plain NMOS mirror unit alone at tt, Id at Vds = VDD/2 over Id at the diode Vds
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=0.9
vs s 0 0
vg g 0 {vdd/2}
vgd g d 0
xm d g s s sg13_lv_nmos w=5u l=10u ng=1
.control
dc vg 0 0.5 0.25m
meas dc vg_diode when vgd#branch=10n
let vgd_out = vg_diode - 0.45
set vg_diode = "$&vg_diode"
set vgd_out = "$&vgd_out"
alter vg dc = $vg_diode
op
let id_diode = vgd#branch
set id_diode = "$&id_diode"
alter vgd dc = $vgd_out
op
let single_ratio_error_pct = (vgd#branch/$id_diode - 1)*100
print single_ratio_error_pct
.endc
.end
