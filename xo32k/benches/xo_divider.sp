* xo_divider clocked at 32.768 kHz after a reset pulse: INJ window, CLK4K and supply current
.param period = {1/32768}
vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}

* RSTB is released at 2 us and the first falling edge of CLK32K comes at 20.3 us
vrstb rstb 0 pwl(0 0 2u 0 2.01u {vdd})
vclk clk32k 0 pulse(0 {vdd} 5u 10n 10n {period/2 - 10n} {period})
xdut vdd vss clk32k rstb clk4k inj xo_divider

* Inputs of the pulse generator and the reference
cinj inj 0 5f
cclk4k clk4k 0 5f

* Tight tolerances for the flip-flops. At the default reltol a lone sg13g2_dfrbp_1 lost its master state at some
* clock edges (tt with 10 ns edges, ff_hot with 1 ns), which reltol=1e-4 cured. With reltol alone the runs then
* stopped on "timestep too small" at the clock inverter's output, which chgtol=1e-17 cured at all three corners.
.options reltol=1e-4 chgtol=1e-17

.control
tran 100n 870u

* Reset state, then the first falling edge ends INJ
meas tran inj_reset find v(inj) at=1.9u
meas tran fall_1 when v(clk32k)=v(half) fall=1
meas tran inj_end when v(inj)=v(half) fall=1

* Windows at falling edges 8, 16 and 24, each ended by the next falling edge
meas tran fall_8 when v(clk32k)=v(half) fall=8
meas tran fall_9 when v(clk32k)=v(half) fall=9
meas tran fall_16 when v(clk32k)=v(half) fall=16
meas tran fall_17 when v(clk32k)=v(half) fall=17
meas tran fall_24 when v(clk32k)=v(half) fall=24
meas tran inj_rise_1 when v(inj)=v(half) rise=1
meas tran inj_fall_2 when v(inj)=v(half) fall=2
meas tran inj_rise_2 when v(inj)=v(half) rise=2
meas tran inj_fall_3 when v(inj)=v(half) fall=3
meas tran inj_rise_3 when v(inj)=v(half) rise=3

* CLK4K rises at falling edges 4, 12, 20, 28 and falls at 8, 16, 24
meas tran fall_12 when v(clk32k)=v(half) fall=12
meas tran fall_28 when v(clk32k)=v(half) fall=28
meas tran clk4k_rise_2 when v(clk4k)=v(half) rise=2
meas tran clk4k_fall_2 when v(clk4k)=v(half) fall=2
meas tran clk4k_rise_4 when v(clk4k)=v(half) rise=4

* Supply current over two whole periods of CLK4K
meas tran idd avg i(vdd) from=clk4k_rise_2 to=clk4k_rise_4

let vmax = v(half)[0]*2
let delays = vector(6)
let delays[0] = inj_end - fall_1
let delays[1] = inj_rise_1 - fall_8
let delays[2] = inj_fall_2 - fall_9
let delays[3] = inj_rise_2 - fall_16
let delays[4] = inj_fall_3 - fall_17
let delays[5] = inj_rise_3 - fall_24
let clk4k_delays = vector(3)
let clk4k_delays[0] = clk4k_rise_2 - fall_12
let clk4k_delays[1] = clk4k_fall_2 - fall_16
let clk4k_delays[2] = clk4k_rise_4 - fall_28
let span = 32768*(clk4k_rise_4 - clk4k_rise_2)
let duty = 32768*(clk4k_fall_2 - clk4k_rise_2)

* Each INJ and CLK4K edge within 200 ns after its own falling edge of CLK32K, so no edge is missing or extra
let ok = (inj_reset gt 0.9*vmax) & (vecmin(delays) gt 0) & (vecmax(delays) lt 200n)
let ok = ok & (vecmin(clk4k_delays) gt 0) & (vecmax(clk4k_delays) lt 200n)
let ok = ok & (abs(span - 16) lt 0.01) & (abs(duty - 4) lt 0.01)

if ok
  let idd_na = -idd*1e9
  let inj_high_us = (inj_fall_2 - inj_rise_1)*1e6
  let inj_delay_ns = vecmax(delays)*1e9
  print idd_na inj_high_us inj_delay_ns
else
  echo "xo_divider: INJ or CLK4K is not where the count puts it"
end
.endc

.end
