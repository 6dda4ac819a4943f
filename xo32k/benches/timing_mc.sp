* timing_mc: reference, slicer, divider, pulse generator and driver through one injection on the crystal model
.include $ROOT/xo32k/params.spice

* The first run settles the reference from its operating point with START high, on a bench clock, with the
* pins held at the valley DC. The second run starts the crystal at a rising zero crossing of its AC part with
* that DC on the pins and on Cm, and the reference held at the values that the first run ended with for the
* operating point only. One free cycle lets the slicer and the divider find their states; the injection
* follows in the second cycle.
.param settle=1
.param tstart=1m tsettle=20m
.param period={1/xo_f4k} cycle={1/32768}
.param release={0.95*cycle}
* The bench clock ends low, its last edge 10 us before the end of the settle
.param phase={tsettle-10u-period/2-floor((tsettle-10u-period/2)/period)*period}
.param s_vreg=0 s_vcap=0 s_pg=0 s_x1=0 s_xb=0 s_tail1=0 s_tail2=0 s_a2m=0 s_nb=0 s_d2=0
.param s_vref=0 s_lad2=0 s_vtap=0 s_lad4=0 s_ta=0 s_tb=0 s_count=0 s_countb=0 s_done=0 s_startup=0
.param s_x7_net5=0 s_x7_net2=0 s_x8_net5=0 s_x8_net2=0

* The other cells stay unpowered while the reference settles, which makes that run several times faster, and
* power up in the first microsecond of the timing run. Their mirrors load only the reference's outputs.
vdd vdd 0 {vdd}
vddl vddl 0 pwl(0 0 1u {vddl})
vcells cells 0 pwl(0 0 1u {(1-settle)*vdd})
vss vss 0 0
vhalf half 0 {vdd/2}

vstartn startn 0 pwl(0 {settle} {tstart} {settle} {tstart+10n} 0)
vbench bench 0 pulse(0 1 {phase} 10n 10n {period/2-10n} {period})
vrstbn rstbn 0 pwl(0 0 {release} 0 {release+10n} 1)
vhaltn haltn 0 pwl(0 1 {release} 1 {release+10n} 0)
bstart start 0 v=v(vdd)*v(startn)
bclock clock4k 0 v=settle*v(vdd)*v(bench)+(1-settle)*v(clk4k)
brstb rstb 0 v=v(cells)*v(rstbn)
bhalt halt 0 v=v(cells)*v(haltn)

xref vdd vss start clock4k vtap ibs ibt ibp xo_iref
xslicer cells vss xi xo vtap ibs ibt clk32k xo_slicer
xdivider cells vss clk32k rstb clk4k inj xo_divider
xpulse cells vss clk32k inj halt ibp vtap gp gv xo_pulsegen
xdriver xi xo vddl vss gp gv xo_driver

* Crystal, with the part of the load that is not the pads across the pins
rm xi m1 {xo_rm}
lm m1 m2 {xo_lm}
cm m2 xo {xo_cm}
c0 xi xo {xo_c0}
cx xi xo {xo_cx}
cpadi xi vss {xo_cpad}
cpado xo vss {xo_cpad}
ikick m1 m2 pwl(0 {(1-settle)*xo_im} 1n 0)

* Bench switches stand in for .ic, which made ngspice 45 crash with the slicer in the deck. The pins are held
* through the whole settle and for the first 2 ns of the timing run. The reference is held in the timing run
* only, until the supply is up.
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e15
vpins pins 0 pwl(0 1 1n 1 2n {settle})
vstate state 0 pwl(0 {1-settle} 1.5u {1-settle} 1.51u 0)
vpini pini 0 {vddl/2+xo_vdc/2}
vpino pino 0 {vddl/2-xo_vdc/2}
spini xi pini pins 0 hold
spino xo pino pins 0 hold
.subckt timing_mc_hold node control value=0
vvalue level 0 {value}
shold node level control 0 hold
.ends
xh1 xref.vreg state timing_mc_hold value={s_vreg}
xh2 xref.vcap state timing_mc_hold value={s_vcap}
xh3 xref.pg state timing_mc_hold value={s_pg}
xh4 xref.x1 state timing_mc_hold value={s_x1}
xh5 xref.xb state timing_mc_hold value={s_xb}
xh6 xref.tail1 state timing_mc_hold value={s_tail1}
xh7 xref.tail2 state timing_mc_hold value={s_tail2}
xh8 xref.a2m state timing_mc_hold value={s_a2m}
xh9 xref.nb state timing_mc_hold value={s_nb}
xh10 xref.d2 state timing_mc_hold value={s_d2}
xh11 xref.vref state timing_mc_hold value={s_vref}
xh12 xref.lad2 state timing_mc_hold value={s_lad2}
xh13 vtap state timing_mc_hold value={s_vtap}
xh14 xref.lad4 state timing_mc_hold value={s_lad4}
xh15 xref.ta state timing_mc_hold value={s_ta}
xh16 xref.tb state timing_mc_hold value={s_tb}
xh17 xref.count state timing_mc_hold value={s_count}
xh18 xref.countb state timing_mc_hold value={s_countb}
xh19 xref.done state timing_mc_hold value={s_done}
xh20 xref.startup state timing_mc_hold value={s_startup}
xh21 xref.x7.net5 state timing_mc_hold value={s_x7_net5}
xh22 xref.x7.net2 state timing_mc_hold value={s_x7_net2}
xh23 xref.x8.net5 state timing_mc_hold value={s_x8_net5}
xh24 xref.x8.net2 state timing_mc_hold value={s_x8_net2}

* The reference's ladder carries femtoamperes at ss_cold, more than the default gmin would
.options gmin=1e-15 cshunt=1e-15 rshunt=1e14 xmu=0.3
.csparam tsettle={tsettle}

.control
tran 10u $&tsettle 0 10u
foreach node vreg vcap pg x1 xb tail1 tail2 a2m nb d2 vref lad2 lad4 ta tb count countb done startup
  let value = v(xref.$node)[length(v(xref.$node)) - 1]
  set value = $&value
  alterparam s_$node = $value
end
let value = v(vtap)[length(v(vtap)) - 1]
set value = $&value
alterparam s_vtap = $value
let value = v(xref.x7.net5)[length(v(xref.x7.net5)) - 1]
set value = $&value
alterparam s_x7_net5 = $value
let value = v(xref.x7.net2)[length(v(xref.x7.net2)) - 1]
set value = $&value
alterparam s_x7_net2 = $value
let value = v(xref.x8.net5)[length(v(xref.x8.net5)) - 1]
set value = $&value
alterparam s_x8_net5 = $value
let value = v(xref.x8.net2)[length(v(xref.x8.net2)) - 1]
set value = $&value
alterparam s_x8_net2 = $value
alterparam settle=0
reset
* The divider's flip-flops lose their state at the default tolerances, and the slicer's trips need Gear
option reltol=1e-4 chgtol=1e-17 method=gear
tran 1n 57u 0 100n

* measurement
meas tran peak when i(lm)=0 rise=2
meas tran valley when i(lm)=0 fall=2
meas tran pp_on when v(gp)=v(half) rise=1
meas tran pp_off when v(gp)=v(half) fall=1
meas tran pv_on when v(gv)=v(half) rise=1
meas tran pv_off when v(gv)=v(half) fall=1
let centre_pp = ((pp_on + pp_off)/2 - peak)*1e6
let centre_pv = ((pv_on + pv_off)/2 - valley)*1e6
let width_pp = (pp_off - pp_on)*1e6
let width_pv = (pv_off - pv_on)*1e6
let centre_us = centre_pp
if abs(centre_pv) > abs(centre_pp)
  let centre_us = centre_pv
end
let width_us = width_pp
if abs(width_pv - 1) > abs(width_pp - 1)
  let width_us = width_pv
end
print centre_pp centre_pv width_pp width_pv centre_us width_us
.endc
.end
