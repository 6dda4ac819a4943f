xo_iref: start-up, settled IREF and supply current, and IREF at 0.8, 0.9 and 1.2 V
* Each run starts from the operating point with START high, so the reference comes up through
* its start-up path rather than from preset values. The first run is at the corner's own supply
* and gives the settled figures, two more runs after alterparam give IREF at the other supplies.
* The measurement windows assume xo_f4k = 4096 Hz (a period of 244.140625 us).
.include $ROOT/xo32k/params.spice
.param vdd=0.9
.param vrun=0
.param period={1/xo_f4k}
.param tstart=1m
* The reference runs on picoamperes, so the junction gmin must stay below them. One fF on
* every node, about a short wire, and a damped trapezoidal rule (xmu) take the step-to-step
* ringing out of the output currents and make a stop at a CLK4K edge rarer
.options gmin=1e-15 cshunt=1e-15 xmu=0.3

vsupply vdd 0 {vrun > 0 ? vrun : vdd}
vss vss 0 0
vstartn startn 0 pwl(0 1 {tstart} 1 {tstart+10n} 0)
vclkn clkn 0 pulse(0 1 {period/4} 10n 10n {period/2-10n} {period})
bstart start 0 v=v(vdd)*v(startn)
bclk clk4k 0 v=v(vdd)*v(clkn)
xref vdd vss start clk4k vtap ibs ibt ibp xo_iref

* Diode loads of the slicer and the pulse generator, fed apart so that i(vsupply) is the cell alone
bload vload 0 v=v(vdd)
vms vload ls 0
vmt vload lt 0
vmp vload lp 0
xls ibs ibs ls ls sg13_hv_pmos w=10u l=10u ng=1 m=1
xlt ibt ibt lt lt sg13_hv_pmos w=10u l=10u ng=1 m=1
xlp ibp ibp lp lp sg13_hv_pmos w=10u l=10u ng=1 m=1

* IBS in nA through a 122 us low-pass, so that the settling time is not read off the 4 kHz ripple
bsense sense 0 v=i(vms)*1e9
rfilter sense filtered 1meg
cfilter filtered 0 122p

.control
* the corner's own supply
tran 20u 20.01953125m
meas tran iref_a avg i(vms) from=19.04296875m to=20.01953125m
meas tran idd_a avg i(vsupply) from=19.04296875m to=20.01953125m
meas tran vdd_a find v(vdd) at=20m
let iref_pa = iref_a*1e12
let idd_na = -idd_a*1e9
let final_na = iref_a*1e9
let error = abs(v(filtered)/final_na - 1)
meas tran settle_s when error=0.01 cross=last
let settle_ms = settle_s*1e3
print iref_pa settle_ms idd_na
set corner_supply = $&vdd_a
set corner_iref = $&iref_pa

* IREF per volt at each supply, the others each from its own start-up
foreach supply 0.8 0.9 1.2
  let per_v = $corner_iref/$corner_supply
  if abs($supply - $corner_supply) > 0.01
    alterparam vrun=$supply
    reset
    tran 20u 20.01953125m
    meas tran iref_b avg i(vms) from=19.04296875m to=20.01953125m
    let per_v = iref_b*1e12/$supply
  end
  if $supply < 0.85
    let iref_per_v_0p8 = per_v
    print iref_per_v_0p8
  end
  if $supply > 0.85 and $supply < 1.05
    let iref_per_v_0p9 = per_v
    print iref_per_v_0p9
  end
  if $supply > 1.05
    let iref_per_v_1p2 = per_v
    print iref_per_v_1p2
  end
end
.endc
.end
