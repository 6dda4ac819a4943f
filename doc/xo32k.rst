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

A DC-coupled PMOS pair on XI and XO (the common-centroid pair) steers its whole tail current
k_s IREF through the cascodes MCP and MCN. The slicer has two matched ramps on equal CRAMP
capacitors. Each ramp is held at VSS until its own crossing releases it, the peak ramp on the
rising crossing and the valley ramp on the falling one. It then charges with k_s IREF and
trips a comparator against the same tap m VDD/5 of the VREF ladder, and is held at VSS again
once its pulse has been issued. Both delays are then m CRAMP VDD / (5 k_s IREF), and the two
ramps are laid out as a matched pair so that PP and PV agree. CLK32K rises when the peak ramp
trips and falls when the valley ramp trips, and each comparator ends in positive feedback so
that CLK32K has edges of 10 ns or less.

A single ramp charged up and down against one tap cannot do this, because it reaches the
tap from VSS on one edge and from near VDD on the other. For m = 3 the valley pulse comes
2.4 us early. For m = 2 the ramp parks at whichever rail a 1 % imbalance of its up and down
currents picks, which puts the valley pulse 0.8 or 3.7 us late.

The nominal delay is shortened by the crossing shift of the valley DC. The slicer delay, the
pulse generator delay and half the pulse width must add up to T/4 less the shift, which is
7.63 - 1.04 = 6.59 us at CL = 1.0 pF. The shift moves with the load and with the crystal's
ESR. In a closed-form model with an ideal slicer, a delay shortened for 1.0 pF left the
pulses 0.41 us late at 1.9 pF. That spread is taken from the 0.6 us PVT share of the centre
budget, which is another reason to keep the load near 1.0 pF.

xo_divider
----------

A synchronous 3-bit counter in sg13g2 standard cells, written as Verilog and mapped by
Yosys. It gives CLK4K and INJ, a glitch-free window of one CLK32K cycle in eight.

xo_pulsegen
-----------

The pulse generator is drawn by ``python3 -m xo32k.draw_pulsegen``, which writes
xo32k/xo_pulsegen.sch and its symbol. Its ports are:

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Use
   * - VDD, VSS
     - supply
     -
   * - CLK32K
     - input
     - PP starts on its rising edge, PV on the falling edge after it
   * - INJ
     - input
     - high across the rising edge that starts PP
   * - START
     - input
     - high holds both gates at VSS and resets the sequencing
   * - IBP
     - current sink
     - IREF, taken through the diode MB0 (hv PMOS) from VDD
   * - VTAP
     - input
     - the ladder tap m VDD/5, on the gate of M1 only
   * - GP, GV
     - output
     - driver gates, boosted during PP and PV, at VSS otherwise

Three sg13g2_dfrbp_1 flip-flops do the sequencing. CLK32K reaches a flip-flop only through
gates that are shut outside the injection window, an and2 with INJ for PP and a nor2 with
ARMB for PV, so the clock costs nothing in the seven free cycles and no flip-flop ever
samples INJ. PP is set by the gated rising edge. When PP ends, its falling edge sets ARM,
which opens the falling edge of CLK32K to the PV flip-flop. PV clears ARM as it starts.

One ramp serves both pulses. While RUN (PP or PV) is high, the mirror MK (kp units of the
diode MB0, 0.5 um by 20 um each, as kp fingers) charges CPW through the switch MSK (hv PMOS,
2 um). Between pulses MCR holds CPW at VSS and MK charges its own drain KD up to VDD, where
it stops. The comparator is an hv NMOS pair, M1 on VTAP and M2 on CPW, with an hv PMOS
mirror load and a tail of 80 IREF (MNT) that runs only during a pulse. The tail is switched
at its drain (MNS, hv), so the source of MNT stays at VSS and the slow bias node NB is not
disturbed. MXR and MXDR hold both pair outputs X and XD at VDD between pulses, so PP and PV
start the comparator from the same state. X is read by MP2 against a small sink, and Z then
pulls X to VSS through MF, so the crossing ends in positive feedback. Z resets the PP and PV
flip-flops, which ends the pulse and resets the ramp and the comparator. The regeneration
devices are hv. With lv devices there, the end of a pulse stopped the time steps at ss_cold
under the options of timing_mc.

Each gate has its own bootstrap. Between pulses, the precharge switch MPC (hv PMOS, gate on
the driver gate) holds the top plate BT of CB (cap_cmim, 5 um square, about 38 fF) at VDD
while MPD holds the gate at VSS. When the pulse starts, ENB falls, MPD lets go and MS (hv
PMOS, body on BT) joins the gate to BT. One inverter later the bottom plate BB rises to VDD
and lifts BT and the gate to about 1.8 VDD. Only hv devices touch BT and the gates.

The bench xo32k/benches/xo_pulsegen.sp runs one injection window into xo_driver on a
crystal-like load. It uses the simulator options of timing_mc (gmin=1e-15 cshunt=1e-15
rshunt=1e14 reltol=1e-4 chgtol=1e-17 method=gear) with noopiter added, and a 100 ns maximum
step. Without noopiter, Newton from zero finds a false operating point at the pA bias nodes.
IBP is sunk by an ideal source of CSC VDD/5 f4k, with CSC taken from an AC run of the MIM at
the corner. Each MIM is measured as two in parallel less one, so the cshunt on every node
drops out. The width is taken where GP or GV crosses VDD/2. The table comes from
``signoff sim signoff/xo32k.toml xo_pulsegen --schematic --corner tt,ss_cold,ff_hot``, and
all three corners run to the end.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - width_pp_us, width_pv_us
     - 1.205, 1.185
     - 1.543, 1.519
     - 1.097, 1.097
   * - delay_pp_ns, delay_pv_ns (CLK32K at VDD/2 to the gate at VDD/2)
     - 2.1, 2.1
     - 5.1, 5.2
     - 0.8, 0.7
   * - boost_v (lower peak of GP and GV)
     - 1.59
     - 1.47
     - 1.99
   * - hv_stress_v
     - 1.59
     - 1.47
     - 2.00
   * - idd_na over the 8-cycle window, and between pulses
     - 3.67, 1.58
     - 2.10, 0.42
     - 120, 116
   * - CPW node less the MIM
     - 9.0 fF
     - 7.6 fF
     - 10.6 fF
   * - comparator delay, CPW at VTAP to GP at VDD/2
     - 307 ns
     - 589 ns
     - 212 ns

PP and PV now agree within 1.6 % at every corner, and PV starts on the falling edge after PP
at ff_hot. The current between pulses at ff_hot is standard-cell leakage. One of each cell
used here (and2, nor2, or2, inv, dfrbp) draws 34.5 nA at ff, 1.2 V and 85 C in an operating
point, and the cell holds thirteen of them.

The hand figure m (CPW + 3 fF) / (kp CSC f4k) is 1.003 us at tt, and the run gives 1.205 us.
The difference is the comparator, 307 ns, less the head start that CPW gets from KD. KD sits
at VDD between pulses and shares its charge with CPW when MSK closes, so CPW starts well above
VSS. A probe on the ff_hot deck of the
signoff run made just before MXDR was added showed CPW at 0.36 V 35 ns after PP started. The CPW node also carries 9 fF more than the MIM instead of 3 fF. The
comparator delay is the larger problem. It moves from 212 to 589 ns over the corners,
because at ss_cold VTAP (0.48 V) leaves the tail device no headroom and the pair runs on what
its gates allow. A wider pair does not help, because the gate-drain capacitance of M2 then
lifts X above VDD as CPW ramps. So the width still spreads from 1.10 to 1.54 us over the
corners, outside the own rows.

The kp mirror is not sized for 1 % either. Each unit is 0.5 um by 20 um, so the hv PMOS
Pelgrom coefficient of 4.5 mV um gives about 1.4 mV, or 4 % of current in weak inversion. A
1 % mirror needs about 190 um2 in the diode. A mirror whose output drain sits on CPW (source
switched, no drain switch) was tried. With the output as one 4 um by 8 um unit and the diode
as 40 such units in series, the ratio is exact and nothing is shared at the start, but the
ramp then runs from VSS and the width at ff_hot came out at 1.8 us. It needs kp or CPW to be
resized with the real parasitics before it can replace the present mirror.

``signoff sim signoff/xo32k.toml xo_pulsegen --schematic --samples 10`` ran all ten mismatch
samples at tt to the end. width_us (the pulse further from 1 us) has a mean of 1.206 us and a
sigma of 0.063 us, or 5.3 %, against the 4.1 % that the whole timing path may use. PP and PV
now move together in every sample (PV is 0.01 to 0.02 us shorter), so the spread is in the
shared parts: the kp mirror (about 4 %), the comparator delay (sigma 34 ns) and the CPW
parasitic (sigma 0.7 fF).

The supply current at tt is three times its 1.2 nA budget, 1.6 nA of it between pulses
(three flip-flops, the IBP diode and the tail bias branch MTB and MND).

xo_driver
---------

Four sg13_hv_nmos switches of W = 1 um and L = 0.45 um, drawn by the same script as
xo32k/xo_driver.sch. During PP (GP high) MU1 ties XI to VDDL and MD2 ties XO to VSS. During
PV (GV high) MU2 ties XO to VDDL and MD1 ties XI to VSS. Between pulses the gates sit at VSS,
so the pull-ups MU1 and MU2 see a negative gate-source voltage whenever the pins are above
VSS.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Use
   * - XI, XO
     - inout
     - crystal pins
   * - VDDL
     - supply
     - 0.15 V driver rail
   * - VSS
     - ground
     -
   * - GP
     - input
     - gates of MU1 and MD2
   * - GV
     - input
     - gates of MU2 and MD1

The driver has no VDD pin, so its current from VDD is zero; the gate charge is counted in
xo_pulsegen. Its leakage from VDDL at ff_hot with both gates at VSS is checked by
tests/test_pulsegen.py against the 0.1 nA budget: 13.6 pA with the pins at VSS, where
the pull-ups have no negative gate-source voltage, and less with the pins at 0.075 V.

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
