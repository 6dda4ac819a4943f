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

The divider is a synchronous 3-bit binary counter that advances on every falling edge of
CLK32K. CLK4K is its top bit, so it has a 50 % duty cycle. INJ comes from a fourth flip-flop,
which is loaded on the same edge with the decode of count 7. INJ is therefore high for exactly
the CLK32K period in which the count is 0, it changes only at falling edges and it spans exactly
one rising edge, which is the edge that starts PP. RSTB is asynchronous. While it is low the
count is 0 and INJ is high, the first falling edge after release ends INJ, and the eighth
falling edge brings it back, as if the reset window had begun at a falling edge.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 0.8 to 1.2 V
   * - VSS
     - ground
     -
   * - CLK32K
     - input
     - from xo_slicer, edges of 10 ns or less
   * - RSTB
     - input
     - active low, asynchronous
   * - CLK4K
     - output
     - top bit of the count, 4.096 kHz
   * - INJ
     - output
     - high for one CLK32K period in eight, from the Q_N pin of its own flip-flop

Three flip-flops can't give INJ straight from a flop, because a counter of eight states in three
bits uses every code, and then each bit is high in four of them. Four is the least.

The RTL is xo32k/xo_divider.v. ``make netlists`` runs xo32k/gatelevel.py, which runs the Yosys
script xo32k/xo_divider.tcl against the kit's typical Liberty file (1.20 V, 25 C) and writes
the cells that Yosys picked as the subcircuit build/netlist/xo_divider.spice. The pin order of
each cell comes from the kit's sg13g2_stdcell.spice and the port order from signoff/xo32k.toml.
The script allows sg13g2_dfrbp_1 as the only flip-flop, so INJ is the Q_N pin of its flop and the
low bit of the count toggles through its own Q_N. The kit has no falling-edge flip-flop, so one
sg13g2_inv_1 inverts CLK32K for all four clock pins. The mapped netlist has nine cells and
261 um2 of cell area:

.. list-table::
   :header-rows: 1

   * - Cell
     - Count
     - Use
   * - sg13g2_dfrbp_1
     - 4
     - the count and INJ
   * - sg13g2_inv_1
     - 1
     - clock inverter
   * - sg13g2_xor2_1
     - 1
     - next value of bit 1
   * - sg13g2_nand3_1, sg13g2_a21o_1, sg13g2_and2_1
     - 3
     - next value of bit 2, and the decode of count 7 for INJ

tests/test_xo_divider.py runs the testbench tests/cases/xo_divider_tb.v in Icarus Verilog on the
RTL and on the mapped netlist with the kit's cell models, and on a copy of the RTL with a planted
bug that counts on the rising edge, which the testbench must catch. The models are read without
their specify blocks, which Icarus can't parse, so the gate-level run has zero delay.

The bench xo_divider clocks the divider at 32.768 kHz with 10 ns edges after a reset pulse, with
5 fF on INJ and CLK4K. It prints the figures below only if every INJ and CLK4K edge falls within
200 ns after its own falling edge of CLK32K and CLK4K has a period of eight CLK32K periods and a
50 % duty cycle. A mapped netlist with the clock inverter taken out counts on the rising edge,
and the bench must refuse it (tests/test_xo_divider.py, 45 s). idd_na is averaged over two whole
periods of CLK4K, and inj_delay_ns is the largest delay from a falling edge of CLK32K to an INJ
edge, both at VDD/2. These are from
``signoff sim signoff/xo32k.toml xo_divider --schematic --corner tt`` and the same run at ss_cold
and ff_hot:

.. list-table::
   :header-rows: 1

   * - Corner
     - idd_na
     - inj_high_us
     - inj_delay_ns
   * - tt, 0.9 V, 25 C
     - 5.13
     - 30.518
     - 2.0
   * - ss_cold, 0.8 V, -25 C
     - 3.29
     - 30.518
     - 4.4
   * - ff_hot, 1.2 V, 85 C
     - 145
     - 30.518
     - 0.7

The divider does not meet its share of 3.0 nA at tt. A spot run of the same netlist with each
cell on its own supply gave 1.40, 1.01, 0.81 and 0.81 nA for the flip-flops of bits 0, 1 and 2
and of INJ, 0.58 nA for the clock inverter and 0.51 nA for the four gates. With CLK32K stopped in
the reset state, the whole divider drew 1.15 nA at tt, 0.036 nA at ss_cold and 109 nA at ff_hot.
The INJ flip-flop, whose data hardly ever changes, shows what clocking alone costs, about 0.57 nA
above its 0.24 nA of leakage. That agrees with the spot run behind the budget, where three
sg13g2_dfrbp_1 drew 2.7 nA with 0.85 nA of leakage, or 0.62 nA each above leakage. By hand, four
such flip-flops take 3.6 nA. The clock inverter charges four clock pins of 3.6 fF each (a spot run
of one pin at tt) and its own output, about 16 fF at 0.9 V and 32.768 kHz, or 0.47 nA. That makes
4.1 nA before the counter's own toggling, against 5.13 nA simulated.

The bench runs with reltol=1e-4 and chgtol=1e-17. At the default reltol a lone sg13g2_dfrbp_1
lost the state of its master latch at some clock edges, and with reltol alone some runs stopped
on "timestep too small" at the clock inverter's output. Any bench that simulates the divider,
such as xo_tran, needs the same options.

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
