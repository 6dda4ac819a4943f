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

The timing path exists as schematics: xo_iref, xo_slicer, xo_divider, xo_pulsegen and
xo_driver. The oscillator is designed schematic first, so signoff/xo32k.toml lists these
cells with no layout, and signoff holds the rows to their schematic netlists. The Pierce
stage, the top cell and every layout are not built yet. The timing path does not meet its
rows yet. Where it misses, the sections below give the figures and the reason, and each
miss stands on signoff/pending.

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

Sizing
------

xo32k/sizing.py reads the crystal from xo32k/crystal.toml and writes xo32k/params.spice, the
one parameter file that the schematics and benches include (``make params``). A test fails
when the committed file differs from what the code writes.

The reference current is IREF = CSC VDD/5 f4k, 199 pA at 0.9 V with CSC = 270 fF. The
sizing code runs ngspice DC on the devices that switch, hold or steer a pA current, at
ff_hot, tt and ss_cold (xo32k/leakage.py). Every one of them must leak less than a tenth
of its current at each of the three, with the cap corner and the supply of that corner
applied to IREF, and the check refuses a design that breaks this. CSC is the larger of the plan's 270 fF and the least that
the rule allows. That least is 173.6 fF, set by the gate current of the slicer's lv second
pair (MN5 and MN6, 0.3 um by 0.5 um) at ff_hot, 15.4 pA at half VDD. At 270 fF those gates
are 1.55 times under their limit, and the VCAP switch (4.9 pA at ff_hot) 4.8 times. The
second pair's drains carry more than IREF, so the figure is on the safe side.
tests/test_xo_netlists.py fails any lv gate on a ladder tap in the built netlists.

The ramp and pulse capacitors follow from the same ratio, so VDD and the MIM corner cancel:

.. list-table::
   :header-rows: 1

   * - Value
     - Formula
     - Result
   * - Ramp time
     - T/4, less the crossing shift of the valley DC (1.04 us), half the width and the
       comparators' delay estimate
     - 5.94 us
   * - CRAMP
     - ramp time x k_s CSC f4k / m, less 3 fF of parasitic (k_s = 8, m = 3)
     - 14.5 fF (3.06 um a side)
   * - CPW
     - 1 us x k_p CSC f4k / m, less 3 fF of parasitic (k_p = 40)
     - 11.8 fF (2.75 um a side)

The comparators' delay estimate is 0.15 us. The slicer as built takes 4.3 us at tt, far
more than a ramp can be shortened by, so the sizing keeps the estimate and the miss is the
slicer's (see below).

xo_slicer
---------

The slicer turns v(XI) - v(XO) into CLK32K in two halves. A crossing comparator decides the
sign of v(XI) - v(XO), and its decision DEC steers a switched current source onto one of two
matched ramps. Each ramp trips a comparator against VTAP, and the trips set and reset the
CLK32K latch. The ramp current never passes through the input pair, so the ramps can charge to
VDD less two saturation voltages at every corner. The schematic is drawn in xschem as
xo32k/xo_slicer.sch with its sub-circuits, each of which has its own schematic and symbol in
xo32k/:

.. list-table::
   :header-rows: 1
   :widths: 24 58 18

   * - Sub-circuit
     - Contents
     - Instances
   * - xo_slicer_bias
     - IBT diode, its mirror into the VBN diode, and the VCAS diode with its sink and decoupling
     - xbias
   * - xo_slicer_cross
     - crossing comparator: lv PMOS pair into hv sinks, and the second pair on XU and XD
     - xcross
   * - xo_slicer_trip
     - trip node with its pull-ups, regenerative pull-down and threshold inverter, then two
       buffers
     - xtripu, xtripd, xtripp, xtripn
   * - xo_slicer_latch
     - NOR latch of one xo_slicer_nor2_wide and one xo_slicer_nor2
     - xdec, xclk
   * - xo_slicer_ramp
     - cascode gate driver, steering cascode MC, ramp capacitor CR and reset MR
     - xrampp, xrampn
   * - xo_slicer_rampcmp
     - ramp comparator against VTAP with its switched tail
     - xcmpp, xcmpn
   * - xo_slicer_inv
     - lv inverter, NMOS 0.15 um and PMOS 0.3 um wide, L 0.13 um
     - xarmu1, xarmu2, xarmd1, xarmd2, xenpb, xennb, and xo in each trip
   * - xo_slicer_hvinv
     - hv inverter, both 0.3 um wide, L 0.45 um
     - xb in each trip
   * - xo_slicer_buf
     - CLK32K driver, NMOS 0.6 um and PMOS 1.2 um wide, L 0.13 um
     - xout
   * - xo_slicer_nor2
     - lv NOR
     - xgatep, xgaten, and xqb in each latch
   * - xo_slicer_nor2_wide
     - lv NOR with the pull-down on A doubled
     - xq in each latch

.. figure:: images/xo_slicer.svg
   :width: 100%

   Schematic of xo_slicer, exported by xschem from xo32k/xo_slicer.sch (``make images``).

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

.. figure:: images/xo_slicer_cross.svg
   :width: 100%

   Schematic of xo_slicer_cross, exported by xschem from xo32k/xo_slicer_cross.sch (``make images``).

Each trip node is held high by a small hv PMOS and, once pulled below the threshold of an hv
inverter, is pulled to VSS by an hv NMOS fed back from that inverter. The trip outputs UP and
DN set and reset the NOR latch that gives DEC. DEC, through two inverters (ARMU, ARMD), resets
the trip node that has just fired and arms the other one, so each crossing gives exactly one
edge of DEC.

.. figure:: images/xo_slicer_trip.svg
   :width: 100%

   Schematic of xo_slicer_trip, exported by xschem from xo32k/xo_slicer_trip.sch (``make images``).

.. figure:: images/xo_slicer_latch.svg
   :width: 70%

   Schematic of xo_slicer_latch, exported by xschem from xo32k/xo_slicer_latch.sch (``make images``).

Ramps
~~~~~

The source MKS (hv PMOS, 8 times MBS) feeds node K. The steering cascode MC of xrampp (onto the
peak ramp RP) and that of xrampn (onto the valley ramp RN, both 0.6/0.4 um) have their gates at
VDD when off and at VCAS when on. VCAS is an hv PMOS diode (MCB, 0.3/160 um) carrying about
IREF, decoupled by a cap_cmim. It sits low enough that K works 80 to 100 mV below VDD at
ss_cold, where MKS just stays saturated. Each time a cascode turns on, the charge on its gate
goes into VCAS, and only the IREF sink MCBN pulls it back, so the cascodes are kept narrow. With
2 um cascodes VCAS rose by 20 to 30 mV at every ramp start at ss_cold; with 0.6 um it still
creeps up by about 5 mV a period after 200 us. Each ramp is a cap_cmim of side xo_cramp_side
(CR), held at VSS by an hv NMOS reset (MR). The peak ramp runs while DEC is high and its trip
flag TP is low, and the valley ramp while DEC is low and TN is low. When a ramp trips, its
cascode turns off and its reset turns on, so the source carries no current between the trip and
the next crossing. K then floats up towards VDD, and the charge it dumps on the next ramp when a
cascode turns on is a step of 80 to 90 mV at ss_cold at the ramp's start.

.. figure:: images/xo_slicer_bias.svg
   :width: 100%

   Schematic of xo_slicer_bias, exported by xschem from xo32k/xo_slicer_bias.sch (``make images``).

.. figure:: images/xo_slicer_ramp.svg
   :width: 100%

   Schematic of xo_slicer_ramp, exported by xschem from xo32k/xo_slicer_ramp.sch (``make images``).

Each ramp comparator is an hv NMOS pair (3/0.6 um) on the ramp and on VTAP, with a tail of
8 IREF that is switched on only while its ramp runs. Its ramp-side drain is the trip node
XP (XN), built like XU, and the trip output TP (TN) sets (resets) the CLK32K latch. CLK32K is
buffered by an lv inverter of 0.6/1.2 um.

.. figure:: images/xo_slicer_rampcmp.svg
   :width: 100%

   Schematic of xo_slicer_rampcmp, exported by xschem from xo32k/xo_slicer_rampcmp.sch (``make images``).

Node names for plots, inside the instance: DEC (crossing decision), XU and XD (crossing trip
nodes), RP and RN (peak and valley ramps), XP and XN (ramp trip nodes), TP and TN (trip flags),
K (source node), VCAS, VBN. The pair drains and the cascode gates sit one level down, as
xcross.d1, xcross.d2 and xcross.sc, and xrampp.g and xrampn.g (for example v(xdut.xcross.d1)
in the slicer's bench).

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

The pulse generator is drawn in xschem as xo32k/xo_pulsegen.sch with its sub-circuits. The top
sheet holds the diode MB0 that takes IBP and five instances of four sub-circuits, joined by
wires. Its ports are:

.. figure:: images/xo_pulsegen.svg
   :width: 100%

   Schematic of xo_pulsegen, exported by xschem from xo32k/xo_pulsegen.sch (``make images``).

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

Each sub-circuit is its own schematic and symbol in xo32k/.

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - Sub-circuit
     - Instances
     - Contents
   * - xo_pulsegen_sequencer
     - xsequencer
     - clock gates, the PP, ARM and PV flip-flops, the reset gates, RUN, RUNB and the enables
   * - xo_pulsegen_ramp
     - xramp
     - the kp mirror MK, the switch MSK, the reset MCR and the capacitor CPW
   * - xo_pulsegen_comparator
     - xcomparator
     - the pair on VTAP and CPW with its load, tail and bias, and the regeneration to Z
   * - xo_pulsegen_bootstrap
     - xbootstrap_p, xbootstrap_v
     - one gate's bootstrap, from ENB to the driver gate

CPW, Z, RUN, RUNB, ENBP and ENBV are named wires of the top sheet, so a bench reads the ramp as
v(xdut.cpw). The top plate of each boost capacitor sits inside its bootstrap
(v(xdut.xbootstrap_p.bt) and v(xdut.xbootstrap_v.bt)).

.. figure:: images/xo_pulsegen_sequencer.svg
   :width: 100%

   Schematic of xo_pulsegen_sequencer, exported by xschem from xo32k/xo_pulsegen_sequencer.sch
   (``make images``).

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

.. figure:: images/xo_pulsegen_ramp.svg
   :width: 70%

   Schematic of xo_pulsegen_ramp, exported by xschem from xo32k/xo_pulsegen_ramp.sch
   (``make images``).

.. figure:: images/xo_pulsegen_comparator.svg
   :width: 100%

   Schematic of xo_pulsegen_comparator, exported by xschem from
   xo32k/xo_pulsegen_comparator.sch (``make images``).

Each gate has its own bootstrap. Between pulses, the precharge switch MPC (hv PMOS, gate on
the driver gate) holds the top plate BT of CB (cap_cmim, 5 um square, about 38 fF) at VDD
while MPD holds the gate at VSS. When the pulse starts, ENB falls, MPD lets go and MS (hv
PMOS, body on BT) joins the gate to BT. One inverter later the bottom plate BB rises to VDD
and lifts BT and the gate to about 1.8 VDD. Only hv devices touch BT and the gates.

.. figure:: images/xo_pulsegen_bootstrap.svg
   :width: 70%

   Schematic of xo_pulsegen_bootstrap, exported by xschem from xo32k/xo_pulsegen_bootstrap.sch
   (``make images``).

The bench xo32k/benches/xo_pulsegen.sp runs one injection window into xo_driver on a
crystal-like load. It uses the simulator options of timing_mc (gmin=1e-15 cshunt=1e-15
rshunt=1e14 reltol=1e-4 chgtol=1e-17 method=gear) with noopiter added, and a 100 ns maximum
step. Without noopiter, Newton from zero finds a false operating point at the pA bias nodes.
IBP is sunk by an ideal source of CSC VDD/5 f4k, with CSC taken from an AC run of the MIM at
the corner. Each MIM is measured as two in parallel less one, so the cshunt on every node
drops out of CSC. The widths, the CPW node figure and the comparator delay below include the
1 fF that cshunt puts on every node, CPW, KD, X, XD and Z among them. The width is taken
where GP or GV crosses VDD/2. The table comes from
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
   * - CPW node less the MIM (tt after the fix below; ss_cold and ff_hot before it)
     - 8.0 fF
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

The bench measures each MIM as the difference of two in parallel and one. It first drew the
two as one instance with m=2 and read 9.0 fF on the CPW node at tt. With the two drawn as two
instances, as we do everywhere else, the same tt run reads 8.0 fF, a width of 1.199 us and a hand width of 1.067 us (``signoff sim signoff/xo32k.toml
xo_pulsegen --schematic --corner tt``). ss_cold and ff_hot in the table are from before that
fix. The hand figure m (CPW + 3 fF) / (kp CSC f4k) is 1.003 us at tt, and the run gives 1.205 us.
The difference is the comparator, 307 ns, less the head start that CPW gets from KD. KD sits
at VDD between pulses and shares its charge with CPW when MSK closes, so CPW starts well above
VSS. A probe on the ff_hot deck of the
signoff run made just before MXDR was added showed CPW at 0.36 V 35 ns after PP started. The CPW node also carries 8 fF more than the MIM instead of 3 fF. The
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

Four sg13_hv_nmos switches of W = 1 um and L = 0.45 um, drawn in xschem as
xo32k/xo_driver.sch. During PP (GP high) MU1 ties XI to VDDL and MD2 ties XO to VSS. During
PV (GV high) MU2 ties XO to VDDL and MD1 ties XI to VSS. Between pulses the gates sit at VSS,
so the pull-ups MU1 and MU2 see a negative gate-source voltage whenever the pins are above
VSS.

.. figure:: images/xo_driver.svg
   :width: 100%

   Schematic of xo_driver, exported by xschem from xo32k/xo_driver.sch (``make images``).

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

The reference makes IREF = CSC VDD/5 f4k from a switched capacitor, so the slicer's ramp and
the pulse width, which both charge a MIM capacitor to a tap of the same ladder, depend on
capacitor ratios only. The schematic is drawn in xschem as ``xo32k/xo_iref.sch`` with its
sub-circuits, and every node that holds state has a fixed name.

.. figure:: images/xo_iref.svg
   :width: 100%

   Schematic of xo_iref, exported by xschem from xo32k/xo_iref.sch (``make images``).

The top sheet wires seven sub-circuits to the mirror M1 and M2, the capacitors CD, CREG and
CC2, and the NMOS outputs. Each sub-circuit has a sheet and a symbol of its own in xo32k/. The
nets between them (VREF, LAD2, VTAP, LAD4, PG, VREG, D2, NB, TAIL1, P1, P2, CLKB, DONE and
STARTUP) are named on the top sheet, so a bench reaches them as ``xref.vreg``. A node inside a
sub-circuit has the instance in its path, for example ``xref.xa1.x1``.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Instance
     - Sub-circuit
     - Contents
   * - xladder
     - xo_iref_ladder
     - ML1 to ML5, and CREF, CLAD2, CTAP and CLAD4 on the taps
   * - xa1
     - xo_iref_a1
     - A1: MT1, the pair MA1A and MA1B, MXB, MX, MCS and MPD (nodes XB and X1)
   * - xa2
     - xo_iref_a2
     - A2: MT2 and MA2A to MA2D (nodes TAIL2 and A2M)
   * - xsc
     - xo_iref_sc
     - CSC, the switches MS1 and MS2 and the dummies MS1A, MS1B and MS2A (node VCAP)
   * - xphases
     - xo_iref_phases
     - the inverter x1 and the NOR gates x2 and x3
   * - xcount
     - xo_iref_count
     - the timers MTA, CTA, MRA, MTB, CTB and MRB, the gates x4 and x6 and the flip-flops x7
       and x8 (nodes TA, TB, CLKC, RB, COUNT and COUNTB)
   * - xstartup
     - xo_iref_startup
     - the seed MSD1 to MSD5 and MSS, the VREG sink MSR and MSR1 to MSR5, and MSUT

Five equal hv PMOS diodes (120/2 um, bulk on source) from VDD to VSS set the taps. VREF is one
device up and drives only the gate of A1, with 0.5 pF of MIM (CREF) against the kick of that
gate. VTAP is ``xo_tap`` devices up (3) and leaves the cell for hv gates in the slicer and the
pulse generator. The ladder draws about 50 pA at tt and only tens of fA at ss_cold, where a
tap takes seconds to recover from a disturbance.

M1 (80/20 um) feeds VREG, which CREG (0.68 pF) holds. CSC on VCAP (a square of side
``xo_csc_side``, 270 fF) is connected to VREG while CLK4K is high and to VSS while it is low,
through hv NMOS switches of 0.6/0.45 um with 0.3 um dummies on the opposite phase. An inverter
and two cross-coupled NOR gates make the non-overlapping phases P1 and P2 from CLK4K.

.. figure:: images/xo_iref_sc.svg
   :width: 80%

   xo_iref_sc, the switched capacitor, exported by xschem from xo32k/xo_iref_sc.sch
   (``make images``).

A1 works in current mode. Its hv PMOS pair (20/2 um, W/L 10) compares VREF with VREG, the VREG
side runs into the diode MX, and MCS, twice MX, pulls the pass gate PG against the diode MPD.
M1, M2 and both amplifier tails hang from PG, and A1's tail is a copy of MPD. In balance the
pair splits evenly, MCS carries exactly the MPD current and VREG sits on VREF, whatever the
current level. Because the tail follows the reference itself, the loop rings, and a 1.35 pF MIM
from VREG to PG (CD) damps it. A1 pulls PG down through MCS and MPD lets it up, so PG reaches
VDD less one diode drop at ff_hot.

.. figure:: images/xo_iref_a1.svg
   :width: 80%

   xo_iref_a1, the amplifier A1, exported by xschem from xo32k/xo_iref_a1.sch
   (``make images``).

M2 copies M1 into D2, the drain of MN0. A2 is a PMOS pair of W/L 10 on D2 and VREG with an NMOS
mirror load, and it drives NB, the gate of MN0 and of the three outputs, so that D2 follows
VREG. M1 and M2 then see the same drain voltage. A 0.49 pF Miller capacitor from NB to D2 (CC2)
compensates it. IBS, IBT and IBP are the drains of hv NMOS copies of MN0 (40/20 um), and the
load on each is a diode-connected hv PMOS from VDD in the slicer or the pulse generator. M1
and M2 carry IREF, MPD and the two tails IREF/4 each.

.. figure:: images/xo_iref_a2.svg
   :width: 80%

   xo_iref_a2, the amplifier A2, exported by xschem from xo32k/xo_iref_a2.sch
   (``make images``).

The mirror sizes follow Pelgrom with the kit's mismatch (4.5 mV um for hv PMOS and 7 mV um for
hv NMOS, per device) and sigma(dI/I) = sigma(dVt)/(n UT) in weak inversion. M1 against M2
gives 0.48 %, MN0 against an output 1.06 %, the A1 pair 0.56 % of VREF, and the MX to MCS and
tail to MPD ratios move the pair's balance by 1.0 % and 0.75 %. The Monte Carlo below puts
about 2 % on IREF itself and only about 0.55 % between one output and another, so the
terms ahead of M2 dominate. Four times the area on the A1 pair, MX, MXB, MCS, the tails and MPD would
bring them to half, but in our runs it slowed the loop so much that IREF still rang at 20 ms
(the X1 node and PG then carry several pF on 25 to 50 pA), and so this version has it on M1
and M2 only.

Start-up
~~~~~~~~

Zero current is a stable state, because both amplifiers run on IREF. Two start-up paths break
it, and neither depends on a ladder tap, because a tap-gated device carries femtoamperes at
ss_cold and the operating point then has no start. They break it only if START stays high from
power-on for as long as the START port below gives. A seed of five hv PMOS in series (0.3/200
um each, gates on VSS) feeds A1's tail through the switch MSS (0.3/2 um), which is on while
DONE is low. The seed is about 0.35 nA at tt, 50 pA at ss_cold and 1.7 nA at ff_hot. With VREG
below VREF the pair steers it into MX, so MCS pulls PG down and M1 turns on. In regulation the
pair carries the seed on its VREF side, which holds VREG about 60 mV above VREF at tt while
the seed is on. The second path sinks VREG through the switch MSR (0.3/2 um, gated by STARTUP)
and five hv NMOS in series (0.3/200 um, gates on VDD), about 1 nA at tt, 0.18 nA at ss_cold
and 5.6 nA at ff_hot. It is the load that gives the operating point a defined current, because
CSC does not load VREG at DC. Both switches sit next to the regulated nodes and the long
devices keep constant gates, so the start-up edge puts only the charge of a small switch into
VREG and TAIL1. IBT has a 0.3/40 um sink of its own.

.. figure:: images/xo_iref_startup.svg
   :width: 70%

   xo_iref_startup, the start-up currents, exported by xschem from xo32k/xo_iref_startup.sch
   (``make images``).

The start-up current is on while START is high and until the second rising edge of CLK4K
after START falls, counted by two ``sg13g2_dfrbp_1`` whose clock is gated off once the count
is done. Two edges leave at least one whole CLK4K period, one injection, with the extra
slicer bias after START falls, and each further edge would cost a flip-flop of leakage,
0.26 nA at tt.

The count restarts whenever a CLK4K level lasts too long. Two timer nodes TA and TB are each
reset by one CLK4K level and charged by the off current of an hv PMOS (4/0.5 um) into 100 fF,
and a NOR gate of START, TA and TB clears the flip-flops. The timer needs no IREF, so its time
follows the leakage. This part is unchanged from the first version, which measured that with
CLK4K stopped low after 12 ms the start-up current came back 0.5 to 1 ms later at ff_hot and
18 to 28 ms later at tt, far beyond the target of two to ten periods. At ss_cold the leakage
is lower still, and we have not measured it there. A timer charged from a copy of half
the MPD current into 48 fF came back after 4.2 to 4.6 periods at tt, but at ff_hot it fired
during the settling after start-up, when PG carries about twenty times its final current,
and restarted the count again and again, so it is not in this version.

.. figure:: images/xo_iref_count.svg
   :width: 90%

   xo_iref_count, the clock-loss timers and the start-up count, exported by xschem from
   xo32k/xo_iref_count.sch (``make images``).

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 0.8 to 1.2 V
   * - VSS
     - ground
     -
   * - START
     - input
     - high turns the start-up current on, which stays until the second CLK4K edge after it
       falls. From power-on, START must stay high until the ladder taps have settled and the
       loop regulates, which takes seconds at ss_cold. If START falls sooner the reference can
       stay at zero current, as it does at tt and ss_cold with START released 1 ms after the
       supply ramp.
   * - CLK4K
     - input
     - 4.096 kHz from the divider, switches CSC and clocks the start-up count
   * - VTAP
     - output
     - ladder tap at ``xo_tap`` VDD/5, for hv gates only
   * - IBS
     - current sink
     - IREF for the slicer's ramp source
   * - IBT
     - current sink
     - IREF, plus the IBT start-up sink while the start-up current is on
   * - IBP
     - current sink
     - IREF for the pulse generator

Figures
~~~~~~~

``signoff sim signoff/xo32k.toml xo_iref --schematic --corner X`` runs
``xo32k/benches/xo_iref.sp``. Each run starts from the operating point with START high, START
falls at 1 ms, the bench clock has 10 ns edges, and IREF is the current of IBS into its diode
load, averaged over the four CLK4K periods before 20.02 ms. ``python3 -m xo32k.iref`` prints
the hand figures, with cap_cmim at 1.5 fF/um2 and 40 aF/um of edge and 10 % more at wcs and
10 % less at bcs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - iref_pa
     - 205.3
     - 197.3
     - 252.8
   * - hand figure CSC VDD/5 f4k, pA
     - 199.0
     - 194.6
     - 238.8
   * - settle_ms, within 1 % of the final value
     - 15.8
     - 9.7
     - 17.2
   * - idd_na (budget 1.5 at tt)
     - 1.46
     - 0.67
     - 90.4
   * - iref_per_v_0p8, pA/V
     - 228.4
     - 246.6
     - 227.3
   * - iref_per_v_0p9, pA/V
     - 228.2
     - 244.6
     - 219.4
   * - iref_per_v_1p2, pA/V
     - 228.6
     - 244.3
     - 210.7

At tt IREF is 3.2 % above the hand figure and 1.4 % at ss_cold. Part of it is VREG above
VREF, because the pair's loads and the drains of MCS and MX do not sit at equal voltages, and
0.7 % is the 1 fF that the bench puts on every node (on VCAP too). At ff_hot the error is
5.9 %, because the diode MX runs at only 0.13 V there and the VCAP switches leak into CSC.
The supply current at ff_hot is the leakage of the standard cells and of the ladder at 85 C,
which the budget does not cover. The settling time is that of the loop at 50 pA in its tails,
not that of the start-up. A smaller CC2 (0.22 pF) or CD made IREF ring longer, a larger CD
made it slower, and CC2 at 0.49 pF was the best of the values we ran.

Mismatch at tt, ten fixed seeds: the decks that ``signoff sim signoff/xo32k.toml xo_iref
--schematic --samples 10`` writes, cut after the run at the corner's own supply and run two
at a time with ngspice (seeds 9 and 10 copied from seed 1 with the seed changed): IBS 206.1 pA mean and 4.3 pA sigma (2.1 %), IBT 2.0 %
and IBP 1.8 %. IBT and IBP differ from IBS by 0.54 % and 0.59 % sigma. The settling time was
14.1 to 16.3 ms and idd_na 1.43 to 1.53. Sample 7 stopped at 6.8 ms with a time step too
small, so these figures are over nine samples.

Simulation
~~~~~~~~~~

The reference runs on picoamperes and its ladder on femtoamperes at ss_cold, so every deck
that contains xo_iref needs ``gmin=1e-15``, because the default junction gmin would carry
more than the ladder. The benches also set ``cshunt=1e-15`` and ``xmu=0.3`` and take at most
20 us steps. With the plain trapezoidal rule the output currents alternate from one time step
to the next by about 15 % at tt, the ringing of the rule on the devices' charges after each
CLK4K edge, and ``xmu=0.3`` damps it.

A run can still stop with a time step too small at a CLK4K or START edge. In our runs with
the current schematic about one run in ten stopped this way (three of 23 short runs over the
three corners and twenty seeds, one of ten bench samples). Where it happens moves with any
change: node names, the solver, the stop time of the run, or an unrelated device. Gear
integration and tighter step control made it more frequent, and 10 fF per node made it
disappear in the runs we tried but adds 3.7 % to CSC, so we do not use it. At ss_cold the bench's operating point
with KLU instead of the default solver put VREF at 0.09 V instead of 0.16 V, so the femtoampere
ladder is also where the operating point is least certain.

Restarting from a settled state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Block benches that need the reference settled follow ``xo32k/benches/xo_iref_restart.sp``. The
first run settles from START and ends on a CLK4K period boundary, with CLK4K low. Each state
node is tied through a bench switch (``.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e15``) to a
voltage source, and the switches are open throughout the first run. ``alterparam`` copies the
last value of each node into its source, and after ``reset`` the second run takes its
operating point with the switches closed. They open between 1 and 2 ns and START stays low.
The state nodes are VREG, VCAP, PG, X1, XB, TAIL1, TAIL2, A2M, NB, D2, the ladder taps VREF,
LAD2, VTAP and LAD4, the timers TA and TB, the count COUNT, COUNTB, DONE and STARTUP, and
the latch nodes net5 and net2 inside the flip-flops x7 and x8. The bench holds a node inside a
sub-circuit through its instance path, such as ``xref.xsc.vcap`` or ``xref.xcount.x7.net5``.
When the first version left the latch nodes out, the count fell back at the restart and the
start-up current returned for a period.

``signoff sim signoff/xo32k.toml xo_iref_restart --schematic --corner X`` gives the figures
below. At ss_cold the first run stopped at 2.01 ms with a time step too small. The same deck
with 10 us steps instead of 20 us ran through, with IREF 196.96 pA and -0.005 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - restart_error_pct, first period of the second run against the last of the first
     - 0.056
     - stopped
     - 0.079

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
     - xo_iref, xo_slicer, xo_divider, xo_pulsegen and xo_driver on the crystal model. The
       block settles with the crystal at rest for 20 ms, then the crystal starts with the
       valley DC on the pins and on Cm, runs one free cycle and one injection. Three corners
       without mismatch and 30 fixed seeds at tt.
     - centre_us and width_us, each the worse of PP and PV in its run

xo_handoff must not stop on its own pass condition. The crystal rings on for tens of
milliseconds after injection stops (48 ms from 124 to 100 mV with no injection at all), so
CLK4K and IREF look fine long after a reference has collapsed or the pulse generator has
stayed off.

timing_mc
---------

timing_mc runs the whole timing path on the crystal model in one transient. The reference
and the slicer start from the operating point with START high. The pulse generator powers
up in the first 10 us, because ngspice failed the operating point with it in, and the
divider just before the crystal starts, under the tighter tolerances that its flip-flops
need. The crystal is at rest, its pins held at the valley DC by bench switches and Cm tied
across them, while the reference and every bias node settle. START
falls at 1 ms, and the start-up current goes off two CLK4K edges later. At 20 ms the
crystal starts at a rising zero crossing of its AC part. Until then Lm carries the motional
current in a loop of its own, and it joins the crystal 1 ns before that loop's current
falls to zero. The motional branch sits behind an ideal 1:100 transformer with its
impedance scaled by 1e-4, because ``cshunt`` (which xo_iref needs) puts 1 fF on every node,
and the nodes inside the real branch (3 fF, 7.9 kH) would feel it. In a run without that
transformer the crystal rang at 25 kHz.

The first crystal cycle is free, so that the slicer and the divider find their states. The
divider is held in reset and the pulse generator halted until 0.95 of a cycle, and the
injection follows in the second cycle. CLK4K has no edge in the cycles the run covers, so
the reference keeps the bench clock, stopped low. The bench prints centre_us and width_us,
the worse of PP and PV, with the peak taken where the motional current crosses zero.

Settle and timing run at different tolerances. The settle runs at the defaults, with
gmin at 1e-15 because the ladder carries femtoamperes at ss_cold. 30 us before the crystal
starts, the run stops, tightens reltol to 1e-4 (the divider's flip-flops lose their state
at the default) and raises gmin to 1e-12 (ngspice stopped on the tap at the slicer's first
trip), and resumes with Gear. The divider powers up under reset in that stretch. The taps'
0.5 pF hold them within microvolts against the raised gmin for the 70 us left.

Results
^^^^^^^

``signoff run signoff/xo32k.toml`` (schematic netlists) gives no figure yet. Since the cells
are drawn with sub-circuits, ngspice takes the same circuit in another order, and its runs stop
earlier than on the flat netlists of commit badc681:

- At tt ngspice stops with "time step too small" on LAD4 of xo_iref 7.9 us into the settle.
  On the flat netlists the same run goes through (``signoff sim signoff/xo32k.toml timing_mc
  --schematic --corner tt --samples 0`` at badc681). PP starts 42.93 us into the run, 4.81 us
  after the crystal peak, and is 1.15 us wide. The clamp at that point leaves a DC of about
  +95 mV, so the next valley barely crosses zero, the slicer sees no falling crossing and no
  PV follows. The bench prints nothing and the rows fail.
- At ss_cold ngspice stops with "time step too small" on LAD4 82 us into the settle (1.8 ms on
  the flat netlists), and at ff_hot the operating point fails.
- Of the 30 samples at tt, 27 stop with "time step too small" (22 on LAD4, 3 on VTAP, one in
  the divider and one on KD of the pulse generator's ramp) and 2 fail their operating point.
  Sample 2 runs through with PP 4.81 us after the crystal peak and no PV. On the flat netlists
  25 stopped, 2 failed their operating point and 3 ran through without PV.

The injection below is the tt run on the flat netlists, before the cells were drawn with
sub-circuits.

.. figure:: images/injection.svg
   :width: 100%

   CLK32K, the peak ramp RP and the valley ramp RN against VTAP, and the driver gates GP and
   GV through the injection of the tt run of ``signoff run signoff/xo32k.toml``
   (``python3 -m xo32k.plot_injection``).

.. figure:: images/pins.svg
   :width: 100%

   v(XI), v(XO) and v(XI) - v(XO) in the same run.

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
1.30 us. signoff/xo32k.toml holds the same shares on timing_mc as our rows timing_centre_pvt and
timing_width_pvt at the three corners, and the mismatch shares of DR17 as
timing_centre_sigma (at most 0.107 us) and timing_width_sigma (at most 4.1 %) over 30
samples at tt. The rows on xo_tran and xo_pull enter with those benches.
