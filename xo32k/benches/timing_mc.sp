* timing_mc: reference, slicer, divider, pulse generator and driver through one injection on the crystal model
.include $ROOT/xo32k/params.spice

* The first run settles the reference from zero current on a bench clock with the crystal at rest. The second
* starts the crystal at a rising zero crossing of its AC part, the valley DC on the pins and on Cm, with the
* reference nodes at the values that the first run ended with.
.param settle=1
.param tstart=0.5m tsettle=3m
.param period4k={1/xo_f4k}
* The bench clock's last edge comes half a period before the end of the settle, as CLK4K's does
.param phase4k={tsettle-period4k/2-floor((tsettle-period4k/2)/period4k)*period4k}

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vss vss 0 0
vhalf half 0 {vdd/2}

vstart start 0 pwl(0 {settle*vdd} {tstart} {settle*vdd} {tstart+10n} 0)
vbench bench 0 pulse(0 {vdd} {phase4k} 10n 10n {period4k/2-10n} {period4k})
bclock clock4k 0 v={settle}*v(bench)+{1-settle}*v(clk4k)
vrstb rstb 0 pwl(0 0 20n 0 30n {vdd})

xref vdd vss start clock4k vtap ibs ibt ibp xo_iref
xslicer vdd vss xi xo vtap ibs ibt clk32k xo_slicer
xdivider vdd vss clk32k rstb clk4k inj xo_divider
xpulse vdd vss clk32k inj start ibp vtap gp gv xo_pulsegen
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
.ic v(xi)={vddl/2+xo_vdc/2} v(xo)={vddl/2-xo_vdc/2} v(m2)={vddl/2+xo_vdc/2}

.csparam tsettle={tsettle}

.control
tran 1u $&tsettle 0 2u
alterparam settle=0
reset
tran 1n 26u 0 10n

* measurement
meas tran peak when i(lm)=0 rise=1
meas tran valley when i(lm)=0 fall=1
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
