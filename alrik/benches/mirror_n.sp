* mirror_n ratio with 10 nA into IN and OUT held at VDD/2
vdd vdd 0 {vdd}
vss vss 0 0
iin vdd in 10n
vout out 0 {vdd/2}
xdut in out vss mirror_n

.control
op
let ratio_error_pct = (-i(vout)/10n - 1)*100
print ratio_error_pct
.endc

.end
