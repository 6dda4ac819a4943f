xo_pulsegen: one injection window of PP and PV into xo_driver on a crystal-like load
.include $ROOT/xo32k/params.spice
* Options of timing_mc. Newton from zero finds a false operating point at the pA bias nodes, so
* noopiter lets gmin stepping start the operating point
.options gmin=1e-15 cshunt=1e-15 rshunt=1e14 reltol=1e-4 chgtol=1e-17 method=gear noopiter
.param period={1/32768}
.param t0=2u
.param window={8*period}
.param vtap={xo_tap*vdd/5}
.csparam supply={vdd}
.csparam t0={t0}
.csparam window={window}
.csparam level={vtap}
.csparam xo_kp={xo_kp}
.csparam xo_tap={xo_tap}
.csparam xo_f4k={xo_f4k}

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vtap vtap 0 {vtap}
vstart start 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vclk clk32k 0 pulse({vdd} 0 {t0} 10n 10n {period/2-10n} {period})
vinj inj 0 pwl(0 0 {t0+11n} 0 {t0+21n} {vdd} {t0+period+11n} {vdd} {t0+period+21n} 0)

* IREF = CSC vdd/5 f4k with CSC a cap_cmim at this corner, set once its value is known. An ideal
* sink stands for the hv NMOS output of xo_iref, because a pA bench mirror of its own stops the
* time steps at the end of a pulse under the timing_mc options
ibp ibp 0 200p
* each MIM is the difference of two and one in parallel, so that cshunt on every node drops out
vcsc ref_csc 0 dc 0 ac 1
xcsc ref_csc 0 cap_cmim w={xo_csc_side} l={xo_csc_side} m=1
vcsc2 ref_csc2 0 dc 0 ac 1
xcsc2a ref_csc2 0 cap_cmim w={xo_csc_side} l={xo_csc_side} m=1
xcsc2b ref_csc2 0 cap_cmim w={xo_csc_side} l={xo_csc_side} m=1
vcpw ref_cpw 0 dc 0 ac 1
xcpw ref_cpw 0 cap_cmim w={xo_cpw_side} l={xo_cpw_side} m=1
vcpw2 ref_cpw2 0 dc 0 ac 1
xcpw2a ref_cpw2 0 cap_cmim w={xo_cpw_side} l={xo_cpw_side} m=1
xcpw2b ref_cpw2 0 cap_cmim w={xo_cpw_side} l={xo_cpw_side} m=1

xdut vdd 0 clk32k inj start ibp vtap gp gv xo_pulsegen
xdrv xi xo vddl 0 gp gv xo_driver

* crystal-like load, pins near 0.075 V
cxi xi 0 0.5p
cxo xo 0 0.5p
cx xi xo 1p
rxi xi pins 10g
rxo xo pins 10g
vpins pins 0 0.075

.control
ac lin 1 1meg 1meg
let csc_ac = (abs(imag(i(vcsc2))) - abs(imag(i(vcsc))))/(2*pi*1e6)
let cpw_ac = (abs(imag(i(vcpw2))) - abs(imag(i(vcpw))))/(2*pi*1e6)
let iref_ac = csc_ac*supply/5*xo_f4k
set csc_value = $&csc_ac
set cpw_value = $&cpw_ac
set iref_value = $&iref_ac
alter ibp dc = $iref_value
* 100 ns maximum step as in timing_mc, the clock and pulse edges set their own steps
tran 1n 247u 0 100n
let csc = $csc_value
let cpw_mim = $cpw_value
let iref = $iref_value

let half = supply/2
meas tran clk_rise when v(clk32k)=half rise=1
meas tran clk_fall when v(clk32k)=half fall=2
meas tran gp_rise when v(gp)=half rise=1
meas tran gp_fall when v(gp)=half fall=1
meas tran gv_rise when v(gv)=half rise=1
meas tran gv_fall when v(gv)=half fall=1
meas tran gp_peak max v(gp)
meas tran gv_peak max v(gv)
meas tran ramp_low when v(xdut.cpw)=0.6*level rise=1
meas tran ramp_high when v(xdut.cpw)=0.9*level rise=1
meas tran ramp_cross when v(xdut.cpw)=level rise=1
let t1 = t0 + window
meas tran idd avg i(vdd) from=$&t0 to=$&t1
meas tran idd_quiet avg i(vdd) from=100u to=200u

let width_pp_us = (gp_fall - gp_rise)*1e6
let width_pv_us = (gv_fall - gv_rise)*1e6
let width_us = width_pp_us
if abs(width_pv_us - 1) > abs(width_pp_us - 1)
  let width_us = width_pv_us
end
let delay_pp_ns = (gp_rise - clk_rise)*1e9
let delay_pv_ns = (gv_rise - clk_fall)*1e9
let boost_v = gp_peak
if gv_peak < gp_peak
  let boost_v = gv_peak
end
let idd_na = -idd*1e9
let idd_static_na = -idd_quiet*1e9
let iref_pa = iref*1e12

* CPW node: k_p IREF over the measured slope, less the MIM
let slope = 0.3*level/(ramp_high - ramp_low)
let cpw_total_ff = xo_kp*iref/slope*1e15
let cpw_parasitic_ff = cpw_total_ff - cpw_mim*1e15
let comparator_delay_ns = (gp_fall - ramp_cross)*1e9
let width_hand_us = xo_tap*(cpw_mim + 3e-15)/(xo_kp*csc*xo_f4k)*1e6

* device voltages: only the boosted nodes go above VDD
let hv_gp = v(xdut.xbootstrap_p.bt) - v(xdut.enbp)
let hv_gv = v(xdut.xbootstrap_v.bt) - v(xdut.enbv)
let hv_stress_v = vecmax(v(gp))
if vecmax(v(gv)) > hv_stress_v
  let hv_stress_v = vecmax(v(gv))
end
if vecmax(hv_gp) > hv_stress_v
  let hv_stress_v = vecmax(hv_gp)
end
if vecmax(hv_gv) > hv_stress_v
  let hv_stress_v = vecmax(hv_gv)
end
let lv_stress_v = supply

print width_pp_us width_pv_us width_us delay_pp_ns delay_pv_ns boost_v idd_na idd_static_na
print hv_stress_v lv_stress_v iref_pa cpw_total_ff cpw_parasitic_ff comparator_delay_ns width_hand_us
.endc
.end
