* mirror_p ratio with 10 nA out of IN and OUT held at VDD/2
vdd vdd 0 {vdd}
iin in 0 10n
vout out 0 {vdd/2}
xdut in out vdd mirror_p

.control
op
let ratio_error_pct = (i(vout)/10n - 1)*100
print ratio_error_pct
.endc

.end
