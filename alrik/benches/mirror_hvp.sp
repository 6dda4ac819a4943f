* mirror_hvp ratio with {iin} out of IN and OUT held at VDD/2
vdd vdd 0 {vdd}
iin in sense {iin}
vsense sense 0 0
vout out 0 {vdd/2}
xdut in out vdd mirror_hvp

.control
op
let ratio_error_pct = (i(vout)/i(vsense) - 1)*100
print ratio_error_pct
.endc

.end
