* timing_mc: reference, slicer, divider, pulse generator and driver through one injection on the crystal model
.include $ROOT/xo32k/params.spice

* One run. The block powers up with START high and the crystal at rest, its pins held at the valley DC and Cm
* tied across them, so that the reference and every bias node settle. At tsettle the crystal starts at a
* rising zero crossing of its AC part: the motional current, carried until then by Lm in a loop of its own,
* moves into the crystal. One free cycle lets the slicer and the divider find their states, and the injection
* follows in the second cycle.
.param tstart=1m tsettle=20m
.param period={1/xo_f4k} cycle={1/32768}
.param release={tsettle+0.95*cycle}
* The bench clock ends low, its last edge 10 us before the crystal starts, as CLK4K falls at the start of INJ
.param phase={tsettle-10u-period/2-floor((tsettle-10u-period/2)/period)*period}

* The reference and the slicer start from the operating point with START high, and the pulse generator powers
* up in the first 10 us. Powering the slicer up from zero made ngspice stop on the ladder taps, and with the
* pulse generator in it the operating point failed.
vdd vdd 0 {vdd}
vpulse pulse 0 pwl(0 0 10u {vdd})
* The divider powers up under reset just before the crystal starts, once the tolerances are tight enough for
* its flip-flops
vdigital digital 0 pwl(0 0 {tsettle-20u} 0 {tsettle-10u} {vdd})
vddl vddl 0 pwl(0 0 10u {vddl})
vss vss 0 0
vhalf half 0 {vdd/2}

vstartn startn 0 pwl(0 1 {tstart} 1 {tstart+10n} 0)
* The bench clock stops low at the crystal's start, because CLK4K has no edge in the cycles that follow
vbench bench 0 pulse(0 1 {phase} 10n 10n {period/2-10n} {period})
vstop stop 0 pwl(0 1 {tsettle-1u} 1 {tsettle} 0)
vrstbn rstbn 0 pwl(0 0 {release} 0 {release+10n} 1)
vhaltn haltn 0 pwl(0 1 {release} 1 {release+10n} 0)
bstart start 0 v=v(vdd)*v(startn)
bclock clock4k 0 v=v(vdd)*v(bench)*v(stop)
brstb rstb 0 v=v(digital)*v(rstbn)
bhalt halt 0 v=v(pulse)*v(haltn)

xref vdd vss start clock4k vtap ibs ibt ibp xo_iref
xslicer vdd vss xi xo vtap ibs ibt clk32k xo_slicer
xdivider digital vss clk32k rstb clk4k inj xo_divider
xpulse pulse vss clk32k inj halt ibp vtap gp gv xo_pulsegen
xdriver xi xo vddl vss gp gv xo_driver

* Crystal, with the part of the load that is not the pads across the pins. The motional branch sits behind an
* ideal 1:100 transformer with its impedance scaled down by 1e4, because cshunt puts 1 fF on every node and the
* nodes inside the real branch (3 fF, 7.9 kH) would feel it.
.param turns=100
c0 xi xo {xo_c0}
cx xi xo {xo_cx}
cpadi xi vss {xo_cpad}
cpado xo vss {xo_cpad}
emotion m0 0 xi xo {1/turns}
vmotion m0 m1 0
fmotion xi xo vmotion {1/turns}
rm m1 ma {xo_rm/turns**2}
lm la lb {xo_lm/turns**2}
cm mb 0 {xo_cm*turns**2}

* Bench switches: the pins held and Cm tied to Rm until the start, Lm joined to the crystal 1 ns before its
* own loop's current falls to zero
.model hold sw vt=0.5 vh=0.1 ron=1m roff=1e12
vbefore before 0 pwl(0 1 {tsettle} 1 {tsettle+1n} 0)
vafter after 0 pwl(0 0 {tsettle-2n} 0 {tsettle-1n} 1)
ikick la lb pwl(0 {xo_im*turns} {tsettle} {xo_im*turns} {tsettle+1n} 0)
vpini pini 0 {vddl/2+xo_vdc/2}
vpino pino 0 {vddl/2-xo_vdc/2}
spini xi pini before 0 hold
spino xo pino before 0 hold
stie ma mb before 0 hold
sjoina la ma after 0 hold
sjoinb lb mb after 0 hold

* Steps of at most 50 ns once the crystal runs. By the trapezoidal rule's (w h)^2 / 12, steps of 1 us would
* move its phase by about 0.2 us over the run.
vtick tick 0 pulse(0 1 {tsettle} 1n 1n 48n 100n)
rtick tick 0 1meg

* The reference's ladder carries femtoamperes at ss_cold, more than the default gmin would
.options noopiter gmin=1e-15 cshunt=1e-15 rshunt=1e14 xmu=0.3

* The slicer's latches start in the state that a valley trip leaves
.nodeset v(xslicer.dec)=0 v(xslicer.decb)={vdd} v(xslicer.armu)={vdd} v(xslicer.armd)=0 v(xslicer.up)=0
.nodeset v(xslicer.dn)=0 v(xslicer.tp)=0 v(xslicer.tn)={vdd} v(xslicer.clk)=0 v(xslicer.clkb)={vdd}
.nodeset v(xslicer.enp)=0 v(xslicer.enn)=0 v(xslicer.xu)={vdd} v(xslicer.xd)={vdd} v(xslicer.xp)={vdd}
.nodeset v(xslicer.xn)=0 v(xslicer.rp)=0 v(xslicer.rn)=0 v(xslicer.k)={vdd} v(xslicer.xrampp.g)={vdd}
.nodeset v(xslicer.xrampn.g)={vdd} v(xslicer.enpb)={vdd} v(xslicer.ennb)={vdd}
.csparam tighten={tsettle-30u}
.csparam tend={tsettle+70u}

.control
* The settle runs at the default tolerances. The divider's flip-flops lose their state at those, so they are
* tightened before it powers up. The slicer's trips need Gear, and ngspice stopped on the tap at the first
* trip until gmin and rshunt were raised; the taps' 0.5 pF hold them within microvolts for the 70 us left.
stop when time > $&tighten
tran 10u $&tend 0 10u
option reltol=1e-4 chgtol=1e-17 method=gear gmin=1e-12 rshunt=1e12
delete all
resume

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
