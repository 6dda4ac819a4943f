* Tub leakage of the isolated_nmos lv tub (kit isolbox model), body and substrate at 0 V, ring at VDD
.param vdd=1.2
.temp 85
.lib cornerDIO.lib dio_ff
xtub body ring 0 isolbox l=7.46u w=8.635u
vbody body 0 0
vring ring 0 {vdd}
.control
op
let body_pa = 1e12 * i(vbody)
let ring_pa = -1e12 * i(vring)
print body_pa ring_pa
.endc
.end
