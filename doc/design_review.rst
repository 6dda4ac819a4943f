Design review of xo32k
======================

xo32k is a pulse-injection crystal oscillator after "A 0.51nW 32kHz Crystal Oscillator
Achieving 2ppb Allan Deviation Floor Using High-Energy-to-Noise-Ratio Pulse Injection"
(ISSCC 2021, paper 3.3). Its architecture ("alrik architecture") had a design review before
any design work, and a second one on the architecture as fixed by the first. Each row below
gives a failing case that was shown, how bad it is, what we changed and what covers it. Most
of the covering benches are not built yet, and every row says so where that is the case.

First review
------------

The figures of this review come from its spot simulations on single kit devices and on
ideal-switch models of the crystal. Those decks are not kept in the repository.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - blocker
     - With a clamp at the peak only, the crystal gets no net charge once the pin DC has
       moved, so it decays as if nothing were connected. In an ideal-switch model at tt it
       fell from 140.00 to 138.16 mV in 12 injections, against 138.14 mV with no injection.
     - The driver clamps at the peak and at the valley, with four hv NMOS and two bootstrap
       circuits as in the paper. The amplitude becomes A = VDDL / (1 + 2π ω Rm (C0 + CL)),
       124 mV at CL = 1.0 pF and 116 mV at 1.9 pF, and the load is kept near 1 pF.
     - tests/test_sizing.py checks A against a closed-form model of the crystal stepped
       through both clamps for eight cycles. xo_tran covers the circuit and is not built yet.
   * - DR2
     - blocker
     - The AC-coupled, current-starved slicer input saw about 65 mV, 1.9 n UT at tt. Its
       dead band was 0.32 V at ss, 0.8 V, -25 C and 1.13 V at ff, 1.2 V, 85 C, so the stage
       never steered its current or parked at one edge. At tt and 100 mV the delay moved by
       0.9 to 1.4 us.
     - The input is a DC-coupled PMOS pair (the common-centroid pair) on XI and XO. The 100 to
       200 mV differential swing is four to eight n UT, so the pair steers its whole tail
       current.
     - xo_tran at both preset amplitudes and timing_mc, not built yet. The cc_pair primitive
       and its pair_offset row are not built yet.
   * - DR3
     - blocker
     - When START falls the crystal DC steps by up to 0.67 V. The AC-coupled slicer lost its
       bias, CLK4K stopped, the reference lost its clock and settled at zero current, which
       is stable once START is low. No bench crossed the mode change.
     - DC-coupled slicer whose common-mode range covers both modes. The start-up current
       stays on for a counted number of CLK4K cycles after START falls and returns whenever
       CLK4K stops. A new bench, xo_handoff, crosses the mode change.
     - xo_handoff, not built yet. DR13 sets how it must start and stop.
   * - DR4
     - major
     - The energy-balance bench measured energy only. With floating pins the DC is a second
       state that never decays, so the bench returned an amplitude (69 mV, or 97 mV with the
       DC in the energy) for a design that decays to zero.
     - Every run spans a peak and a valley clamp. The bench compares the AC part of the
       motional energy at the same phase and prints no amplitude when its two runs do not
       bracket zero. It is compared once with a long run of a crystal with Q scaled down.
     - The energy-balance measurement and its tests, not built yet. Note that the clamps
       leave ±(VDDL - A) on the pins rather than zero (DR11).
   * - DR5
     - major
     - The centre budget did not close. IREF mismatch moves the slicer delay and half the
       width together (0.70 us at three sigma for 3.3 % IREF sigma), and an inverter
       threshold as the trip point moved 0.6 us between sf and fs. Separate Monte Carlo runs
       of the slicer and the reference would each miss the sum.
     - The ramp trips at a tap of the VREF ladder, so VDD cancels. The 1 us budget is split
       into 0.6 us for PVT and 0.4 us for mismatch at three sigma, and one Monte Carlo bench
       runs the reference, the slicer and the pulse generator together.
     - timing_mc with the rows centre_mismatch and width_mismatch, not built yet. DR14 adds
       rows for the PVT share.
   * - DR6
     - major
     - Crowbar current on slow edges broke the power row. A starved stage gives 5 us edges,
       one sg13g2_inv_1 then draws 14 nA at 32 kHz, and the budget with 100 ns edges summed
       to 14.2 nA against 11.1 nA.
     - Every threshold crossing ends in positive feedback with full-strength, break-before-
       make output devices, and every standard-cell input sees edges of 10 ns or less. The
       drivers shrink to about W = 1 um.
     - xo_tran power_nw, with the slicer and the divider in one run, not built yet.
   * - DR7
     - major
     - The cascode-removal fault cannot fail frequency_pull. The row allows 12 ppm over the
       supply range, 2.7 us of centre drift, while the current sources change about 1 %
       without cascodes, about 0.07 us.
     - The fault is held against frequency_pull and against pulse_centre_ends as two
       entries, with the expected figure beside it. If neither fails it stays a listed miss,
       and the design is not weakened.
     - The two fault entries in signoff/xo32k.toml, not written yet (the slicer is not built).
   * - DR8
     - major
     - CI did not fit. The runs that the methods imply added up to about 110 minutes on two
       cores against 60.
     - A block run is one injection and seven free cycles after a reference settle, xo_pull
       uses one preset for each supply end with a first-order correction, and the Monte
       Carlo benches are merged. The estimate is now 47 minutes.
     - Timing the first block bench before the next one is written. No block bench is
       built yet.
   * - DR9
     - major
     - The trapezoidal rule lowered the frequency of a crystal deck by 35 ppm at a 100 ns
       maximum step and 0.14 ppm at 10 ns. The two supply ends take different steps, so the
       error does not cancel in the pull.
     - Every period measurement uses a maximum step of 10 ns.
     - xo_pull and xo_ripple, not built yet.
   * - DR10
     - minor
     - The critical transconductance left out C0. With 2 pF on each pin it is 66 nS rather
       than 12 nS, so a Pierce stage sized to five times 12 nS would never start.
     - The full formula ω² Rm C1 C2 (1 + C0 (C1 + C2) / (C1 C2))² is used, and the Pierce
       stage runs at about 20 nA during START only.
     - tests/test_sizing.py, now. It checks 66 nS with C0 and that the 12 nS form is not
       the one in use. xo_startup (stretch) is not built yet.

Second review
-------------

The second review worked four cases through the fixed architecture. All four held. Each one
set a rule in the description of its part in doc/xo32k.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 9 37 28 20

   * - ID
     - Severity
     - Failing case
     - Rule for the part
     - Status
   * - DR11
     - major
     - Each valley clamp leaves -(VDDL - A) on the floating pins, -26 mV at CL = 1.0 pF, so
       the next rising crossing and the peak pulse come asin((VDDL - A) / A) / ω = 1.04 us
       late (1.45 us at 1.9 pF). The planned benches start with no DC, so their peak pulse
       reads about 0 us, and their first peak clamp steps the pins by 26 mV rather than
       52 mV, which makes the energy balance read low.
     - xo_tran, xo_pull and timing_mc start with the valley pulse's DC on the pins and on Cm,
       or measure the second injection. The nominal slicer delay is shortened by the shift,
       and its spread over load and ESR is taken from the 0.6 us PVT share.
     - xo32k/sizing.py shortens the ramp by the shift (tests/test_sizing_circuit.py), and
       timing_mc starts with the valley DC on the pins and on Cm. The spread over load and
       ESR is listed as study:timing_budget:valley_dc_spread, and xo_tran and xo_pull are
       not built yet.
   * - DR12
     - major
     - One ramp against one tap cannot delay both crossings equally. For m = 3 it runs rail
       to rail and the valley pulse is 2.4 us early. For m = 2 it parks at whichever rail a
       1 % imbalance of its up and down currents picks, and the valley pulse is 0.8 or 3.7 us
       late. Each bench prints one offset, so a bench that measures PP alone passes.
     - The slicer has two matched ramps, each held at VSS and released by its own crossing,
       against the same tap. Every bench prints the worse of PP and PV for offset and width.
     - xo_slicer has the two ramps, and timing_mc prints the worse of PP and PV
       (tests/test_timing_mc.py checks the choice in both orders). xo_tran and xo_pull are
       not built yet.
   * - DR13
     - major
     - xo_handoff starts with the reference settled and stops once IREF is within 5 %, which
       the handoff row also checks, so it can stop while the start-up current is still on.
       A reference that collapses after that, or a pulse generator held off after START
       falls, passes, because the crystal rings on (0.225 s amplitude time constant, 48 ms
       from 124 to 100 mV) and CLK4K keeps running.
     - xo_handoff starts from zero reference current with START high, runs a fixed time past
       the removal of the start-up current, and prints the IREF error only if both pulses
       occur in every injection after START falls.
     - xo_iref holds the start-up current for two CLK4K edges after START falls. xo_handoff
       is not built yet and is listed with this reason on xo32k:spec:handoff.
   * - DR14
     - major
     - No row holds the 0.6 us PVT share, so a corner can use the whole budget before
       mismatch is added. A centre of 0.95 us at ff_hot with 0.12 us sigma passes
       pulse_centre and centre_mismatch and reaches 1.31 us at three sigma. A width of
       1.28 us with 4.9 % sigma passes both width rows and reaches 1.47 us against 1.3 us.
     - The specification's rows stay as they are. Our own binding rows hold the result at
       every corner and supply end to the planned shares, the centre within ±0.6 us and the
       width within 0.85 to 1.13 us. The top is 1.13 us rather than 1.15 us because a 5 %
       relative sigma on 1.15 us reaches 1.32 us.
     - The own rows timing_centre_pvt and timing_width_pvt hold timing_mc to the shares at
       the three corners. The same rows on xo_tran and xo_pull wait for those benches
       (study:timing_shares:block_rows).

How the second review's cases were worked
-----------------------------------------

DR11 was first worked as a hand calculation and then run twice. A short ngspice deck of the
crystal model (2 pF from each pin to VSS, C0 across) with ideal switches as 1 us clamps,
centred on the ideal peak and valley and started at a zero crossing with no DC, gave a
27.0 mV step at the peak clamp and a 54.0 mV step at the valley clamp, left -27.0 mV on the
pins after the valley pulse and made the next rising crossing 1.07 us late. A closed-form
model of the same crystal with an ideal slicer (a zero-crossing detector with a fixed delay
to the pulse centre of T/4) settled with both pulses 1.05 us late at CL = 1.0 pF and 1.49 us
late at 1.9 pF, while the first peak pulse from a start with no DC read 0.01 us. The planned
energy balance (one injection from a start with no DC, presets 10 % either side) read
118 mV in that model against 129 mV in its steady state. The late pulses also moved the
period by about 4.9 ppm. Because A scales with VDDL, the shift depends on Rm and C0 + CL
only, not on VDD, so it barely moves the pull per volt. With the slicer delay shortened by
1.04 us the same model settled at 0.01 us at 1.0 pF and 0.41 us at 1.9 pF. The deck and the
model were scratch work and are not kept in the repository.

DR12 was worked with a ramp model that integrates k_s IREF on CRAMP, clipped at VSS and VDD
and sized so that 0 to m VDD/5 takes 7.13 us. It gave the valley pulse 2.38 us early for
m = 3, and for m = 2 it gave 0.77 us late for a 1 % excess of the down current and 3.67 us
late (with the peak pulse 2.77 us early) for a 1 % excess of the up current. DR13 was worked
by reading the planned start and stop conditions of the benches. DR14 is arithmetic on the
rows: 0.95 + 3 × 0.12 = 1.31 us and 1.28 × (1 + 3 × 0.049) = 1.47 us.

Review of the revised leakage rule
----------------------------------

The Leakage rule and the device columns of the parts were rewritten from measured leakages,
with every pA branch on hv devices, and the revised plan had a review of its own. It ran short
ngspice decks on single kit devices and worked arithmetic. None of the plan's circuits was
simulated in it.

.. list-table::
   :header-rows: 1
   :widths: 6 9 37 28 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR15
     - blocker
     - The pair charged the ramp through MCP from its own source node, so the ramp could
       rise only to the higher pin plus the pair's Vsg. An lv PMOS pair (tail 1.6 nA, pins at
       13 and 137 mV) reached 0.29 to 0.33 V at ff_hot, below the m = 2 tap of 0.48 V, so
       CLK32K never toggled. An hv pair reaches the tap but takes a common mode of only 0.05
       to 0.19 V at ss_cold, below the Pierce bias.
     - The slicer is split. An lv PMOS crossing comparator decides each crossing, and its
       decision steers a cascoded hv PMOS source of k_s IREF from VDD onto one of two ramps.
       The Pierce stage is biased below 0.4 V at ss_cold, inside the lv pair's range.
     - The xo_slicer bench toggles CLK32K once each way per period at both common modes
       (75 mV and 350 mV) at tt, ss_cold and ff_hot, with the tap at m VDD/5.
   * - DR16
     - major
     - The pair did not switch fully (an effective n UT of 25 to 45 mV), so the ramp current
       followed the input. The trip time moved by 0.46 us from ss_cold to ff_hot with two
       ramps, and with the valley DC at 1.9 pF ff_hot came 0.69 to 1.03 us late.
     - Covered by DR15, because the ramp current no longer passes through the pair. The
       sizing code takes the comparators' delay from the slicer bench.
     - The own rows timing_centre_pvt and timing_width_pvt on timing_mc at the three corners.
       Both miss: the slicer's comparators take 3.3 to 7.1 us (listed as
       cells:xo_slicer:delay).
   * - DR17
     - major
     - The Monte Carlo runs at tt, but a current-ratio sigma in weak inversion scales with
       1 / (n UT), which is 1.2 times larger at -25 C. A design at exactly 0.13 us of centre
       sigma at tt reaches 0.42 to 0.47 us at three sigma at ss_cold, and a 5 % width sigma
       becomes 6 %.
     - Own rows at tt hold the centre sigma to 0.107 us and the width sigma to 4.1 %. One
       30-sample run at ss_cold outside CI confirms the factor.
     - The own rows timing_centre_sigma and timing_width_sigma (30 samples at tt), and
       ``make xo32k-mc-cold`` outside CI. Neither has a figure yet, because timing_mc gives
       none while the slicer misses.
   * - DR18
     - minor
     - The leakage rule was applied at ff_hot only. From ff_hot to ss_cold a ladder diode's
       current falls by 1.8e5 and lv gate current only by 560, so a 1 um2 lv gate on the
       m = 2 tap moves VREF by -12.9 % at tt and -40 % at ss_cold while passing the rule at
       ff_hot.
     - The rule holds at all three corners with lv gate current counted, and the ladder taps
       drive only hv gates.
     - xo32k/sizing.py sweeps the leakage at the three corners and refuses a device over a
       tenth of its current (tests/test_sizing_circuit.py). tests/test_xo_netlists.py fails
       any lv gate on a ladder tap in the built netlists.
   * - DR19
     - minor
     - A1 could not work as one stage. Its hv PMOS pair at 177 pA took a common mode of only
       0.107 V at W 1 L 5 (VREF is 0.16 V at ss_cold), and at ff_hot it must drive the pass
       gate to 0.88 to 0.98 V, above what a pair drain reaches.
     - A1 and A2 use input pairs of W/L 10 or more, and A1 has a second stage, counted in the
       reference's current.
     - The xo_iref bench at tt, ss_cold and ff_hot compares IREF with CSC VDD/5 f4k:
       205.3, 197.3 and 252.8 pA against 199.0, 194.6 and 238.8 pA by hand.
   * - DR20
     - minor
     - START released 1 ms after a supply ramp leaves xo_iref at zero current at tt and
       ss_cold.
     - The design notes give the START length from power-on.
     - Not covered by a bench.

Cases that held in that review: an hv diode plus one device fits in 0.8 V at ss_cold
(0.623 V plus 64 to 86 mV), CSC settles onto VREG through a 0.6 um x 0.45 um hv NMOS switch
to 0.1 % in 10 us of a 122 us half period, that switch's leakage makes IREG 2 % high at
ff_hot, and the budget stays near 8.6 nA with the crossing comparator running all the time.
