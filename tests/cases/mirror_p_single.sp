* mirror_p output side alone at tt 0.9 V 25 C, Id at Vsd = VDD/2 over Id at the diode's Vsd
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=0.9

vs s 0 {vdd}
vg g 0 {vdd/2}
vgd g d 0
xm d g s s sg13_lv_pmos w=2.5u l=10u ng=1 m=2

.control
dc vg 0.3 0.8 0.5m
meas dc vg_diode when vgd#branch=-10n
let vgd_out = vg_diode - v(s)[0]/2
set vg_diode = "$&vg_diode"
set vgd_out = "$&vgd_out"

alter vg dc = $vg_diode
op
let id_diode = -vgd#branch
set id_diode = "$&id_diode"

alter vgd dc = $vgd_out
op
let single_ratio_error_pct = (-vgd#branch/$id_diode - 1)*100
print single_ratio_error_pct
.endc

.end
