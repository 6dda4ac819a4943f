* @title
.lib @models/cornerMOSlv.lib @lv_section
.lib @models/cornerMOShv.lib @hv_section
.temp @temp
.param vdd=@vdd

vdd vdd 0 {vdd}
vss vss 0 0
vd d 0 @drain
xm d @rail @rail @rail @device w=@w l=@l ng=@fingers

.control
op
@probes
.endc

.end
