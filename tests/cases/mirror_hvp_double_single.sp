* mirror_hvp bench check: two output devices at the diode's gate voltage and Vsd = VDD/2, 1 nA at tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 25
.param vdd=0.9
vs s 0 {vdd}
vg g 0 {vdd/2}
vdg d g 0
xm d g s s sg13_hv_pmos w=2u l=5u ng=1
.control
dc vg 0.9 0.1 -0.25m
meas dc vg_diode when vdg#branch=1n
let vdg_out = 0.45 - vg_diode
set vg_diode = "$&vg_diode"
set vdg_out = "$&vdg_out"
alter vg dc = $vg_diode
op
let id_diode = vdg#branch
set id_diode = "$&id_diode"
alter vdg dc = $vdg_out
op
let single_ratio_error_pct = (2*vdg#branch/$id_diode - 1)*100
print single_ratio_error_pct
.endc
.end
