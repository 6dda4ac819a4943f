* @title
.lib @models/cornerMOSlv.lib @lv_section
.lib @models/cornerMOShv.lib @hv_section
.temp @temp
.param vdd=@vdd
* Tolerances are tightened because each sweep step starts from the last one and stops at the
* default abstol of 1 pA, which is 1 % of a 100 pA device current
.option abstol=1e-15 reltol=1e-5
.include cell.spice

vdd vdd 0 {vdd}
vss vss 0 0
iin in 0 @iin
vout out 0 {vdd/2}
xdut in out vdd @cell

.control
op
print v(in)
dc vout @half @vdd 2m
let ratio_error_pct = (i(vout)/@iin - 1)*100
wrdata sweep.txt ratio_error_pct
.endc

.end
