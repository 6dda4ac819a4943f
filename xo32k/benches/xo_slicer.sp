* xo_slicer: crossing to CLK32K delay, edges and supply current on a sine pair, at VDDL/2 and at the Pierce bias
.include $ROOT/xo32k/params.spice

* IREF = CSC VDD/5 f4k, CSC from the kit's cap_cmim coefficients
.param csc={1.5e-3*xo_csc_side*xo_csc_side + 1.6e-10*xo_csc_side}
.param iref={csc*vdd/5*xo_f4k}
.param amplitude=0.124
.param cm=0.075
.param tsettle=200u

vdd vdd 0 {vdd}
vss vss 0 0
ibs ibs vss {iref}
ibt ibt vss {iref}
vtap vtap vss {xo_tap*vdd/5}
* carries xo_ks into .control
vks ks vss {xo_ks}

* The pins sit at the valley of v(XI) - v(XO) for tsettle, then swing from there,
* so the first rising zero crossing comes a quarter period after tsettle
vxi xi vss sin({cm} {amplitude/2} 32768 {tsettle} 0 -90)
vxo xo vss sin({cm} {-amplitude/2} 32768 {tsettle} 0 -90)
xdut vdd vss xi xo vtap ibs ibt clk32k xo_slicer

* Newton finds the op of the latches and the pA bias nodes only from a start near the state at the valley
* (DEC low, the valley ramp tripped); without it ngspice falls back to a pseudo-transient that can stop in a
* state with every latch halfway. Gear keeps the latches from ringing. With the default trtol, a step of
* about 1.5 ns once flipped the CLK32K latch for that one step at tt and 350 mV, with every input steady,
* so the bench counted two extra toggles; trtol=1 (or reltol=1e-5) gives 4 with delays within 0.08 us.
.options method=gear chgtol=1e-17 reltol=1e-4 trtol=1
.nodeset v(ibt)={vdd<0.85 ? 0.22 : vdd<1.0 ? 0.41 : 0.86} v(ibs)={vdd<0.85 ? 0.22 : vdd<1.0 ? 0.41 : 0.86}
.nodeset v(xdut.vbn)={vdd<0.85 ? 0.5 : vdd<1.0 ? 0.43 : 0.3} v(xdut.vcas)={vdd-0.55}
.nodeset v(xdut.dec)=0 v(xdut.decb)={vdd} v(xdut.armu)={vdd} v(xdut.armd)=0 v(xdut.up)=0 v(xdut.dn)=0
.nodeset v(xdut.tp)=0 v(xdut.tn)={vdd} v(xdut.clk)=0 v(xdut.clkb)={vdd} v(xdut.enp)=0 v(xdut.enn)=0
.nodeset v(xdut.xu)={vdd} v(xdut.xd)={vdd} v(xdut.xp)={vdd} v(xdut.xn)=0 v(xdut.rp)=0 v(xdut.rn)=0
.nodeset v(xdut.xcross.sc)={min(cm+0.3, vdd-0.08)} v(xdut.xcross.d1)={min(cm+0.28, vdd-0.1)} v(xdut.xcross.d2)=0.01
.nodeset v(xdut.k)={vdd} v(xdut.xrampp.g)={vdd} v(xdut.xrampn.g)={vdd} v(xdut.enpb)={vdd} v(xdut.ennb)={vdd}

.control
let vdd_now = @vdd[dc]
let iref_now = @ibs[dc]
let low = 0.1*vdd_now
let half = 0.5*vdd_now
let high = 0.9*vdd_now
let tap = @vtap[dc]
let quarter = 0.25*tap
let three = 0.75*tap
let ramp_current = @vks[dc]*iref_now
* the same as tsettle
let settle = 200e-6
let t = 1/32768
let from = settle + t/4 + t
let to = settle + t/4 + 3*t

* VDDL/2 first, then the Pierce bias; each runs four periods after the settle and the second is measured.
* The ramp's total capacitance is read from its slope between a quarter and three quarters of the tap
* with the nominal k_s IREF, so the mirror's own error is counted in it. Toggles are counted over the two
* periods that idd_na averages, so four is right.
foreach mode 0 1
  if $mode = 1
    alterparam cm = 0.35
    reset
  end
  tran 2n 345u 0 20n
  let diff = v(xi) - v(xo)
  meas tran cross_rise when diff=0 rise=2 td=$&settle
  meas tran cross_fall when diff=0 fall=2 td=$&settle
  meas tran clk_rise when v(clk32k)=$&half rise=1 td=$&cross_rise
  meas tran clk_fall when v(clk32k)=$&half fall=1 td=$&cross_fall
  meas tran rise_edge trig v(clk32k) val=$&low rise=1 td=$&cross_rise targ v(clk32k) val=$&high rise=1 td=$&cross_rise
  meas tran fall_edge trig v(clk32k) val=$&high fall=1 td=$&cross_fall targ v(clk32k) val=$&low fall=1 td=$&cross_fall
  meas tran idd_avg avg i(vdd) from=$&from to=$&to
  meas tran dec_rise when v(xdut.dec)=$&half rise=1 td=$&cross_rise
  meas tran ramp_tap when v(xdut.rp)=$&tap rise=1 td=$&cross_rise
  meas tran ramp_low when v(xdut.rp)=$&quarter rise=1 td=$&cross_rise
  meas tran ramp_high when v(xdut.rp)=$&three rise=1 td=$&cross_rise
  let crossing_delay = (dec_rise - cross_rise)*1e6
  let ramp_time = (ramp_tap - dec_rise)*1e6
  let trip_delay = (clk_rise - ramp_tap)*1e6
  let ramp_total = ramp_current*(ramp_high - ramp_low)/(0.5*tap)*1e15
  let delay_rise = (clk_rise - cross_rise)*1e6
  let delay_fall = (clk_fall - cross_fall)*1e6
  let edge = max(rise_edge, fall_edge)*1e9
  * IBS and IBT carry xo_iref's branches, which its own budget counts
  let idd = (-idd_avg - 2*iref_now)*1e9
  let idd_total = -idd_avg*1e9
  let above = v(clk32k) gt half
  let inside = (time gt from)*(time lt to)
  let count = length(above)
  let changes = abs(above[1,count-1] - above[0,count-2])*inside[1,count-1]
  let toggles = mean(changes)*length(changes)
  if $mode = 0
    echo "delay_rise_us = $&delay_rise"
    echo "delay_fall_us = $&delay_fall"
    echo "edge_ns = $&edge"
    echo "idd_na = $&idd"
    echo "idd_total_na = $&idd_total"
    echo "toggles = $&toggles"
    echo "crossing_delay_us = $&crossing_delay"
    echo "ramp_us = $&ramp_time"
    echo "trip_delay_us = $&trip_delay"
    echo "ramp_total_ff = $&ramp_total"
  else
    echo "delay_rise_pierce_us = $&delay_rise"
    echo "delay_fall_pierce_us = $&delay_fall"
    echo "edge_pierce_ns = $&edge"
    echo "idd_pierce_na = $&idd"
    echo "toggles_pierce = $&toggles"
    echo "crossing_delay_pierce_us = $&crossing_delay"
  end
end
.endc
.end
