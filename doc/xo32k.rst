xo32k design notes
==================

xo32k keeps a 32.768 kHz crystal running by clamping its pins for 1 us at the crystal peak
and at the valley, once every eight cycles, and letting it run free in between. This is the
scheme of "A 0.51nW 32kHz Crystal Oscillator Achieving 2ppb Allan Deviation Floor Using
High-Energy-to-Noise-Ratio Pulse Injection" (ISSCC 2021, paper 3.3). The slicer turns the
crystal waveform into CLK32K and times the pulses, the divider picks one cycle in eight, the
pulse generator and the all-NMOS driver clamp the pins to VDDL and VSS, and a
switched-capacitor reference biases the timing so that VDD cancels. The Pierce stage only
starts the crystal.

None of these parts is built yet. What exists is the crystal model in xo32k/sizing.py, and
the rules below, which the design review (doc/design_review.rst) set for each part. A part
is not finished until it meets them, and until then each rule stands on signoff/pending.

Crystal and injection
---------------------

The crystal is a Butterworth-van Dyke model with Rm = 70 kOhm, Cm = 3.0 fF and
C0 = 1.35 pF. Cm and C0 are our assumptions and go into the datasheet. We design for a load
CL of 1.0 pF across the pins and keep the 1.9 pF that the paper gives (section 3.3) as the
limit. ``python3 -m xo32k.sizing`` prints these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - CL = 1.0 pF
     - CL = 1.9 pF
   * - Lm
     - 7.864 kH
     - 7.864 kH
   * - Q
     - 23 100
     - 23 100
   * - Amplitude time constant 2 Lm / Rm
     - 0.225 s
     - 0.225 s
   * - Pulling Cm / (2 (C0 + CL))
     - 638 ppm
     - 462 ppm
   * - Amplitude A at VDDL = 0.15 V
     - 123.7 mV
     - 115.9 mV
   * - DC left by a clamp, VDDL - A
     - 26.3 mV
     - 34.1 mV
   * - Delay of the next zero crossing
     - 1.04 us
     - 1.45 us
   * - Critical gm, 2 CL on each pin
     - 65.5 nS
     - 125 nS

The peak pulse ties XI to VDDL and XO to VSS, so it forces v(XI) - v(XO) to +VDDL while the
AC part of the waveform is at +A. The difference stays on the floating pins as DC. The
valley pulse then forces -VDDL, which leaves -(VDDL - A). In steady state every clamp steps
the pins by 2 (VDDL - A), about 52 mV, and the DC changes sign at every pulse. Balancing
that against what Rm takes over eight cycles gives

   A = VDDL / (1 + 2π ω Rm (C0 + CL))

The slicer compares v(XI) - v(XO) with zero, so it sees every crossing late by
asin((VDDL - A) / A) / ω. Note that (VDDL - A) / A = 2π ω Rm (C0 + CL), which means the
shift follows the crystal and its load and does not depend on VDDL or VDD.

xo_slicer
---------

The slicer turns v(XI) - v(XO) into CLK32K in two halves. A crossing comparator decides the
sign of v(XI) - v(XO), and its decision DEC steers a switched current source onto one of two
matched ramps. Each ramp trips a comparator against VTAP, and the trips set and reset the
CLK32K latch. The ramp current never passes through the input pair, so the ramps can charge to
VDD less two saturation voltages at every corner. The schematic is drawn by
``python3 -m xo32k.slicer_drawing``, which writes xo32k/xo_slicer.sch and xo_slicer.sym from
one device list, so edit the list rather than the schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Use
   * - VDD
     - supply
     - 0.8 to 1.2 V
   * - VSS
     - ground
     -
   * - XI, XO
     - input
     - crystal pins, gates of the lv PMOS pair only
   * - VTAP
     - input
     - ladder tap m VDD/5, hv gates only
   * - IBS
     - bias
     - sink of IREF, taken through the hv PMOS diode MBS for the ramp source
   * - IBT
     - bias
     - sink of IREF (plus the start-up current), taken through MBT for everything else
   * - CLK32K
     - output
     - rises when the peak ramp trips, falls when the valley ramp trips

Crossing comparator
~~~~~~~~~~~~~~~~~~~

An lv PMOS pair (MP1 on XI, MP2 on XO, W/L 2/10 um, bulk on its own source node SC) takes a
tail of 5 IREF from the hv PMOS MTT. Each drain (D1, D2) goes into an hv NMOS sink of about
0.6 of the tail, so at balance both drains sit near VSS and the side that takes more than its
sink rises towards SC. The pair's drains only need to stay below SC, so the input range reaches
down to VSS, and the bench runs it at 75 mV and at 350 mV at every corner. A second pair of small lv NMOS
(MN5 on D1, MN6 on D2) with an hv tail of 4 IREF pulls on one of two trip nodes, XU for the
rising crossing and XD for the falling one. We use a pair here rather than single devices
because its sources float, so the lv leakage at ff_hot cannot pull a trip node on its own.

Each trip node is held high by a small hv PMOS and, once pulled below the threshold of an hv
inverter, is pulled to VSS by an hv NMOS fed back from that inverter. The trip outputs UP and
DN set and reset the NOR latch that gives DEC. DEC, through two inverters (ARMU, ARMD), resets
the trip node that has just fired and arms the other one, so each crossing gives exactly one
edge of DEC.

Ramps
~~~~~

The source MKS (hv PMOS, 8 times MBS) feeds node K. The steering cascodes MCP (onto the peak
ramp RP) and MCN (onto the valley ramp RN) have their gates at VDD when off and at VCAS when on.
VCAS is an hv PMOS diode carrying about IREF, decoupled by a cap_cmim. Each ramp is a cap_cmim
of side xo_cramp_side, held at VSS by an hv NMOS reset (MRP, MRN). The peak ramp runs while DEC
is high and its trip flag TP is low, and the valley ramp while DEC is low and TN is low. When a
ramp trips, its cascode turns off and its reset turns on, so the source carries no current
between the trip and the next crossing. K then floats up towards VDD, and the charge it dumps
on the next ramp when a cascode turns on is a step of about 70 mV at tt at the ramp's start.

Each ramp comparator is an hv NMOS pair (3/0.6 um) on the ramp and on VTAP, with a tail of
8 IREF that is switched on only while its ramp runs. Its ramp-side drain is the trip node
XP (XN), built like XU, and the trip output TP (TN) sets (resets) the CLK32K latch. CLK32K is
buffered by an lv inverter of 0.6/1.2 um.

Node names for plots, inside the instance: DEC (crossing decision), D1 and D2 (pair drains),
XU and XD (crossing trip nodes), RP and RN (peak and valley ramps), XP and XN (ramp trip
nodes), TP and TN (trip flags), K (source node), VCAS, VBN.

Testbench and operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

xo32k/benches/xo_slicer.sp drives XI and XO with opposite sines of 62 mV at 32.768 kHz around
a common mode, sinks IREF = CSC VDD/5 f4k from IBS and IBT with ideal sources and sets VTAP
to xo_tap VDD/5. It runs once at VDDL/2 (75 mV) and once at the Pierce bias (350 mV,
figures with _pierce). The pins hold the valley for 200 us, then swing for four periods, and
the second period is measured.

Newton alone does not find the slicer's operating point: the latches, the pA bias nodes and
the diode on IBS defeat gmin and source stepping, and ngspice's pseudo-transient fallback
can stop with every latch halfway and microamps of crowbar current. The bench therefore gives
nodesets for the bias nodes and for the logic state at the valley (DEC low, the valley ramp
tripped). Any bench that instantiates the slicer needs the same, or a settle long enough for
the bias nodes (VBN slews at about 0.1 V/ms from a wrong start). The bench also uses Gear
integration with chgtol=1e-17 and reltol=1e-4; with the defaults, the transient stopped with a
time step too small at a trip.

Results
~~~~~~~

From ``signoff sim signoff/xo32k.toml xo_slicer --schematic --corner tt,ss_cold,ff_hot``
(schematic netlist, common mode 75 mV unless marked):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - delay_rise_us, delay_fall_us
     - 12.17, 12.30
     - 17.97, 18.69
     - 10.21, 10.23
   * - the same at 350 mV (_pierce)
     - 12.87, 12.99
     - 18.56, 19.09
     - 11.27, 11.25
   * - crossing_delay_us (crossing to DEC)
     - 4.18
     - 7.00
     - 3.25
   * - ramp_us (DEC to the ramp at VTAP)
     - 6.40
     - 7.82
     - 5.52
   * - trip_delay_us (ramp at VTAP to CLK32K)
     - 1.60
     - 3.15
     - 1.44
   * - ramp_total_ff (from the ramp's slope)
     - 21.8
     - 24.5
     - 19.5
   * - edge_ns (slower 10-90 % edge)
     - 0.07
     - 1.6
     - 1.5
   * - idd_na (less the two IREF sinks)
     - 5.76
     - 4.72
     - 56.6
   * - toggles in two periods (4 expected)
     - 4, and 6 at 350 mV
     - 4
     - 4

CRAMP is 14.5 fF (xo_cramp_side = 3.06 um), so the ramp node carries 7.3 fF more at tt, read
from its slope with the nominal 8 IREF (the mirror's own error is counted in it). The step
from K makes the ramp reach VTAP sooner than that slope says, and the capacitance that
m (CRAMP + parasitic) / (k_s CSC f4k) must use to give the measured ramp_us is 18.9 fF at tt,
a parasitic of 4.3 fF against the 3 fF in xo32k/sizing.py. The hand calculation with the slope
capacitance gives a ramp of 7.40 us at tt against 6.40 us simulated, and 13.18 us for the
whole delay against 12.17 us. ``python3 -m xo32k.slicer_check`` makes this comparison on a
bench log, within 20 %, and tests/test_slicer.py runs it on the tt figures.

The comparators together take 5.8 us at tt and 10.2 us at ss_cold, against the 0.15 us that
sizing.py assumes, so the slicer does not yet meet its timing. Its delay must be about 6.1 us,
and at ss_cold it is longer than half a period, so the valley ramp starts before the peak
ramp's edge has been issued. The events still come in order there, but with no margin. The
two extra toggles at tt and 350 mV are a CLK32K pulse of about 1 ns some 40 ns before a trip.
It comes and goes with the time step, and its cause is not found yet. Because the divider
counts falling edges, it must be understood before the slicer drives the divider.

The supply current is more than twice the 2.5 nA budget. By estimate, the crossing comparator
takes 1.8 nA all the time, the bias branches for VBN and VCAS 0.4 nA, the ramp about 0.8 nA, the
ramp comparators' tails about 0.7 nA while their ramps run, and each of the four trips in a
period about 20 fC (2.6 nA), drawn while a trip node crosses the hv inverter's threshold slowly.

Mismatch, from ``signoff sim signoff/xo32k.toml xo_slicer --schematic --corner tt --samples 10``
(one sample of the ten stopped at 350 mV with a time step too small, and is missing from
those columns):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - mean
     - sigma
   * - delay_rise_us
     - 12.49
     - 0.43
   * - delay_fall_us
     - 12.86
     - 0.78
   * - crossing_delay_us
     - 4.41
     - 0.32
   * - ramp_us
     - 6.45
     - 0.25
   * - trip_delay_us
     - 1.64
     - 0.20
   * - ramp_total_ff
     - 21.9
     - 0.36

The slicer's share of the centre sigma was to stay near 0.05 us, so it is about ten times too
large. By Pelgrom, the k_s mirror (MBS 3/20 um, MKS 24/20 um) gives 1.9 % and 0.12 us, the
crossing comparator's offset (pair and sinks) about 1.7 mV or 0.07 us at 25 mV/us, and the
ramp comparator's pair about 7 mV or 0.1 us at the ramp's 73 mV/us. The rest is the delay of
the slow comparators, which follows the mismatch of the small currents that charge their trip
nodes. Faster comparators are the next step, and they would shrink both the delay and its
spread.

xo_divider
----------

A synchronous 3-bit counter in sg13g2 standard cells, written as Verilog and mapped by
Yosys. It gives CLK4K and INJ, a glitch-free window of one CLK32K cycle in eight.

xo_pulsegen
-----------

Inside INJ, PP starts on the rising edge of CLK32K and PV on the falling edge. Each pulse
ends when k_p IREF charging CPW crosses its threshold, so the width is set by CPW / (k_p CSC)
and follows IREF like the slicer delay. Two bootstrap circuits, one for each phase, lift the
driver gates to about 2 VDD.

xo_driver
---------

Four sg13_hv_nmos switches of about W = 1 um. During PP, MU1 ties XI to VDDL and MD2 ties XO
to VSS. During PV, MU2 ties XO to VDDL and MD1 ties XI to VSS. Between pulses the gates sit
at VSS, so the pull-ups are in super cut-off.

xo_iref
-------

A stack of five equal PMOS sets VREF = VDD/5, amplifier A1 regulates VREG to it, and CSC on
node VCAP is switched between VREG and VSS at 4 kHz, so IREG = CSC VDD f4k / 5. Zero current
is a stable state, because the amplifiers run on IREF and the clock comes from the slicer.
A start-up current breaks it while START is high, stays on for a counted number of CLK4K
cycles after START falls, and returns whenever CLK4K stops for more than two of its periods.
That count is not chosen yet, and the run time of xo_handoff follows from it.

xo_pierce
---------

A current-starved inverter with pseudo-resistor feedback at about 20 nA, on only while START
is high. Its critical transconductance must include C0, as in the table above. The short
formula without C0 gives 12 nS for 2 pF on each pin, about a fifth of the true value.

Testbenches
-----------

The transient benches start in steady state, because the amplitude time constant is
0.225 s. The start must include the DC that the preceding valley pulse leaves. A bench that
starts with none sees its first peak crossing about 1 us earlier than in operation, and
its first peak clamp steps the pins by only VDDL - A, so it reads the centre early and the
amplitude low. A bench that cannot preset the DC runs two injections and measures the
second.

Every bench that prints a pulse figure prints the worse of PP and PV: the offset of larger
magnitude, and the width further from 1 us. The offset is the pulse centre less the crystal
peak, the zero crossing of the motional current.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Bench
     - Start and run
     - Prints
   * - xo_tran
     - Starts at a rising zero crossing of the AC part with -(VDDL - A0) on the pins and on
       Cm, where A0 is the preset amplitude, and with the reference nodes at their settled
       values. Runs one injection and seven free cycles from two presets 10 % either side of
       A. Each run ends with DC of the same sign as at its start, so the energy balance
       compares like states.
     - amplitude_mv, power_nw, vddl_power_nw, pulse_width_us, pulse_offset_us, period_us,
       lv_stress_v, hv_stress_v
   * - xo_pull
     - The same start, at each end of the supply range. Period measurements use a maximum
       time step of 10 ns.
     - pull_ppm_per_v, and pulse_width_us and pulse_offset_us at each end
   * - xo_handoff
     - Starts from zero reference current with START high and the Pierce stage in a preset
       state, so the reference comes up on the block's own clock. START falls, and the run
       goes on for a fixed time past the removal of the start-up current.
     - iref_error_pct, only if both pulses occur in every injection after START falls.
       Otherwise nothing is printed and the row fails.
   * - timing_mc
     - xo_iref, xo_slicer and xo_pulsegen together at tt, 30 fixed seeds. The slicer is
       driven by a waveform that carries the DC each clamp leaves.
     - centre_us and width_us, each the worse of PP and PV in its sample

xo_handoff must not stop on its own pass condition. The crystal rings on for tens of
milliseconds after injection stops (48 ms from 124 to 100 mV with no injection at all), so
CLK4K and IREF look fine long after a reference has collapsed or the pulse generator has
stayed off.

Timing rows
-----------

The centre budget of 1 us is split into 0.6 us for process, voltage and temperature and
0.4 us for mismatch at three sigma. The width budget of 30 % is split into 15 % and 15 %.
The specification's rows hold the whole budget at each corner, so on their own they let a
corner use all of it before mismatch is added. For example, a centre of 0.95 us at ff_hot
with a sigma of 0.12 us passes both rows and reaches 1.31 us at three sigma. We therefore
add our own binding rows for the corner and supply-end results, and keep every row of the
specification as it is.

.. list-table::
   :header-rows: 1
   :widths: 24 26 22 28

   * - Row
     - Figure
     - Limit
     - Kind
   * - pulse_centre
     - xo_tran.pulse_offset_us
     - -1.0 to 1.0 us
     - specification
   * - pulse_centre_pvt
     - xo_tran.pulse_offset_us
     - -0.6 to 0.6 us
     - own, binding
   * - pulse_centre_ends
     - xo_pull.pulse_offset_us
     - -1.0 to 1.0 us
     - specification
   * - pulse_centre_ends_pvt
     - xo_pull.pulse_offset_us
     - -0.6 to 0.6 us
     - own, binding
   * - centre_mismatch
     - timing_mc.centre_us
     - sigma below 0.13 us
     - specification
   * - pulse_width
     - xo_tran.pulse_width_us
     - 0.7 to 1.3 us
     - specification
   * - pulse_width_pvt
     - xo_tran.pulse_width_us
     - 0.85 to 1.13 us
     - own, binding
   * - pulse_width_ends
     - xo_pull.pulse_width_us
     - 0.7 to 1.3 us
     - specification
   * - pulse_width_ends_pvt
     - xo_pull.pulse_width_us
     - 0.85 to 1.13 us
     - own, binding
   * - width_mismatch
     - timing_mc.width_us
     - sigma/mean below 5 %
     - specification

The upper width bound is 1.13 us rather than 1.15 us because the width sigma is relative.
A width of 1.15 us with a 5 % sigma reaches 1.32 us at three sigma, while 1.13 us reaches
1.30 us. The own rows enter signoff/xo32k.toml together with xo_tran and xo_pull.
