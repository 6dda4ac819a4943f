* cap_array ratio of the 8-unit group to the 1-unit group, small-signal at 1 MHz
* Each copy drives one group's top plate and holds the other group and BOTTOM, so every wiring
* capacitance of the driven group counts, its coupling to the other group included. The top plates
* sit at VDD/5, the level of xo_iref's VREG.
vtop1 top1 0 dc {vdd/5} ac 1
vrest1 rest1 0 dc {vdd/5}
x1 top1 rest1 0 cap_array
vtop8 top8 0 dc {vdd/5} ac 1
vrest8 rest8 0 dc {vdd/5}
x8 rest8 top8 0 cap_array

.control
ac lin 1 1meg 1meg
let c1_ff = -imag(i(vtop1))/(2*pi*1meg)*1e15
let c8_ff = -imag(i(vtop8))/(2*pi*1meg)*1e15
let ratio_error_pct = 100*((c8_ff/c1_ff)/8 - 1)
print c1_ff c8_ff
print ratio_error_pct
.endc

.end
