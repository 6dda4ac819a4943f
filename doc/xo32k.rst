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
tail of 5 IREF from the hv PMOS MTT. Each drain (D1, D2) goes into an hv NMOS sink of 0.55
of the tail (MS1, MS2, 2.75/20 um), so at balance both drains sit near VSS and the side that
takes more than its sink rises towards SC. The margin of 0.05 over half the tail gives a dead
band of about 2 n UT x 0.1, or 7 mV (0.27 us at the bench's 25 mV/us), that both directions
share. The pair's drains only need to stay below SC, so the input range reaches down to VSS,
and the bench runs it at 75 mV and at 350 mV at every corner. A second pair of small lv NMOS
(MN5 on D1, MN6 on D2) with an hv tail of 8 IREF (MT2) pulls on one of two trip nodes, XU for the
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
ramp RP) and MCN (onto the valley ramp RN, both 0.6/0.4 um) have their gates at VDD when off and
at VCAS when on. VCAS is an hv PMOS diode (MCB, 0.3/160 um) carrying about IREF, decoupled by a
cap_cmim. It sits low enough that K works 80 to 100 mV below VDD at ss_cold, where MKS just
stays saturated. Each time a cascode turns on, the charge on its gate goes into VCAS, and only
the IREF sink MCBN pulls it back, so the cascodes are kept narrow. With 2 um cascodes VCAS rose
by 20 to 30 mV at every ramp start at ss_cold; with 0.6 um it still creeps up by about 5 mV a
period after 200 us. Each ramp is a cap_cmim
of side xo_cramp_side, held at VSS by an hv NMOS reset (MRP, MRN). The peak ramp runs while DEC
is high and its trip flag TP is low, and the valley ramp while DEC is low and TN is low. When a
ramp trips, its cascode turns off and its reset turns on, so the source carries no current
between the trip and the next crossing. K then floats up towards VDD, and the charge it dumps
on the next ramp when a cascode turns on is a step of 80 to 90 mV at ss_cold at the ramp's
start.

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
integration with chgtol=1e-17, reltol=1e-4 and trtol=1. With the defaults, the transient
stopped with a time step too small at a trip. Without trtol=1, one time step of about 1.5 ns
at tt and 350 mV flipped the CLK32K latch for that step alone, with TP, TN and every other
input steady, and the bench counted six toggles. The pulse came and went within that one step
and is gone with trtol=1 or reltol=1e-5, while the delays move by less than 0.08 us, so we take
it for a Newton solution on the wrong side of the latch rather than a circuit event. Other
benches that hold the slicer should use the same options.

Results
~~~~~~~

From ``signoff sim signoff/xo32k.toml xo_slicer --schematic --corner tt``, ``--corner ss_cold``
and ``--corner ff_hot`` (schematic netlist, common mode 75 mV, and 350 mV where marked):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - delay_rise_us, delay_fall_us
     - 9.97, 10.10
     - 13.69, 14.09
     - 8.29, 8.35
   * - the same at 350 mV (_pierce)
     - 11.16, 11.26
     - 14.32, 14.61
     - 9.50, 9.59
   * - crossing_delay_us (crossing to DEC)
     - 2.71
     - 4.11
     - 1.88
   * - the same at 350 mV
     - 3.90
     - 4.73
     - 3.08
   * - ramp_us (DEC to the ramp at VTAP)
     - 5.66
     - 6.55
     - 4.95
   * - trip_delay_us (ramp at VTAP to CLK32K)
     - 1.60
     - 3.03
     - 1.46
   * - ramp_total_ff (from the ramp's slope)
     - 21.7
     - 23.6
     - 19.2
   * - edge_ns (slower 10-90 % edge)
     - 0.07
     - 0.15
     - 0.03
   * - idd_na (less the two IREF sinks)
     - 6.81
     - 5.63
     - 52.4
   * - toggles in two periods (4 expected), 75 and 350 mV
     - 4, 4
     - 4, 4
     - 4, 4

CRAMP is 14.5 fF (xo_cramp_side = 3.06 um), so the ramp node carries 7.1 fF more at tt, read
from its slope with the nominal 8 IREF. The ramp starts with a step, the charge that K dumps
when a cascode turns on after floating up to VDD, so it reaches VTAP sooner than its slope
says. The hand calculation m (CRAMP + parasitic) / (k_s CSC f4k) with the slope capacitance
gives 7.35 us at tt against 5.66 us simulated, and 11.65 us for the whole delay against
9.97 us. ``python3 -m xo32k.slicer_check`` makes this comparison on a bench log, within 30 %,
and tests/test_slicer.py runs it on the tt figures in tests/cases/xo_slicer_tt.txt. The
capacitance that gives the measured ramp_us is 16.7 fF at tt, a parasitic of 2.2 fF against
the 3 fF in xo32k/sizing.py, but the step behind that number changes from corner to corner.

The slicer is still far from its timing. The comparators take 4.3 us at tt, 7.1 us at ss_cold
and 3.3 us at ff_hot, against the 0.15 us in xo32k/sizing.py, and the crossing comparator is
1.2 us slower at 350 mV than at 75 mV at tt. sizing.py cannot take this up in extra_delay,
which must stay below the pulse width, so Timing was left alone. The delays are set by nodes
of a few fF that swing a large part of VDD on 1 to 2 nA. The pair drain that is high (D1 or
D2) must fall from near SC before the second pair can turn, and this is the part that grows
with the common mode. Each trip node must then fall from VDD to the threshold of an hv
inverter. By C V / I, 3 fF moved by 0.45 V on 1.6 nA takes 0.85 us, so reaching 0.2 to 0.4 us
needs drains that stay near their switching point or several times the current.

The ramp itself spreads too (5.66, 6.55 and 4.95 us), although m CRAMP / (k_s CSC f4k) cancels
VDD and process. Most of the spread is the step from K, which grows with VDD - K. With MCB at
40 um, as in version 1, K sat only 40 to 60 mV below VDD at ss_cold, MKS left saturation, the
ramp took 7.65 us, and the gate charge of each cascode turn-on lifted VCAS a little more, so
the ramp grew from 11.0 to 13.9 us over three periods and the bench found three edges in its
window (version 1 did the same). Holding K near its working level while both cascodes are off
would remove the step.

The supply current at tt is 6.81 nA against the 2.5 nA budget. The second pair's tail of 8
IREF costs 0.76 nA more than version 1 and buys 1.1 us of crossing delay at tt. By estimate, the
crossing comparator takes 2.6 nA all the time, the bias branches for VBN and VCAS 0.4 nA, the
ramp about 0.8 nA, the ramp comparators' tails about 0.7 nA while their ramps run, and the
rest goes into the hv inverters of the four trips while their inputs cross slowly.

Mismatch, from ``signoff sim signoff/xo32k.toml xo_slicer --schematic --corner tt --samples 10``
(all ten samples give four toggles at both common modes, and at 350 mV the delay sigmas are
0.27 us rising and 0.28 us falling):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - range
     - sigma
   * - delay_rise_us
     - 9.54 to 10.59
     - 0.36
   * - delay_fall_us
     - 9.71 to 10.71
     - 0.32
   * - crossing_delay_us
     - 2.22 to 3.37
     - 0.31
   * - ramp_us
     - 5.45 to 5.99
     - 0.17
   * - trip_delay_us
     - 1.43 to 2.08
     - 0.20
   * - ramp_total_ff
     - 20.95 to 22.06
     - 0.39

The slicer's share of the centre sigma was to stay near 0.05 us, so it is still six to seven
times too large (version 1 had 0.43 and 0.78 us). By Pelgrom, the k_s mirror gives 0.12 us and
the input offsets about 0.1 us. The rest comes from the slow comparators, whose delay follows
the mismatch of the small currents that move their nodes.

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
