* sc_switch pedestal and hold droop on its 100 fF capacitor, IN at VDD/5
vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 pwl(0 {vdd/5} 3u {vdd/5} 3.1u 0)
vclk clk 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xdut in hold clk vdd vss sc_switch

* HOLD less IN, which the 7 digits of a measure resolve to 0.1 nV. A gain of 1000 here moved the
* droop at tt from 0.03 to 0.9 mV, so it stays at 1.
edelta delta 0 hold in 1

* The pedestal is a few hundred uV on 0.18 V, far under the default reltol
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 chgtol=1e-19

.control
tran 100n 255u
meas tran delta_closed find v(delta) at=0.99u
meas tran delta_open find v(delta) at=1.5u
meas tran droop_start find v(hold) at=5u
meas tran droop_end find v(hold) at=255u
let pedestal_mv = (delta_open - delta_closed)*1000
let droop_mv = (droop_start - droop_end)*1000
print pedestal_mv droop_mv
.endc

.end
