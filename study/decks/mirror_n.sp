* @title
.lib @models/cornerMOSlv.lib @lv_section
.lib @models/cornerMOShv.lib @hv_section
@options
.temp @temp
.param vdd=@vdd
.include cell.spice

vdd vdd 0 {vdd}
vss vss 0 0
iin vdd in @iin
vout out 0 {vdd/2}
xdut in out vss @cell

.control
op
let ratio_error_pct = (-i(vout)/@iin - 1)*100
print ratio_error_pct v(in) @nodes
@probes
.endc

.end
