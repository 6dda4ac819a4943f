* mirror_hvn ratio with {iin} into IN and OUT held at VDD/2
vdd vdd 0 {vdd}
vsense vdd sense 0
iin sense in {iin}
vout out 0 {vdd/2}
xdut in out vss mirror_hvn
vss vss 0 0

.control
op
let ratio_error_pct = (-i(vout)/i(vsense) - 1)*100
print ratio_error_pct
.endc

.end
