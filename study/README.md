# Mirror sizing study

This study sizes the two hv mirrors that carry the oscillator's currents (mirror_hvn and mirror_hvp, 200 pA to 10 nA) and the lv NMOS mirror mirror_n at 10 nA. It runs schematic netlists of the kit's subcircuits on the benches and corners that sign-off uses, so that a size can be chosen before the layout is drawn. Every figure it reports is remade by one command:

```sh
python3 study/mirrors.py
```

The run takes about two minutes with four ngspice processes and writes plain Markdown tables to study/results/. Each table names the command that made it and ends with the run count, the failures and the time. `-j N` sets the number of ngspice processes (1 to 4), and `--work DIR` moves the run folders, which default to /tmp/study_mirrors.

## How it simulates

A candidate is written as a size such as "2 units of 2 x 9/10". That is two parallel units on each side, each unit a chain of two 9 um x 10 um devices in series under one gate. A cascode candidate adds a cascode chain on every unit, with the input side as a stacked diode pair (cascode gate on IN, lower gate on XA), as alrik.mirror builds it. Fingers are given as the kit's ng, with w the total width. Dummies are left out because all their terminals sit on the rail and they carry no current. The netlist of every candidate is kept in results/candidates.spice.

The bench templates are in decks/. mirror_n.sp and mirror_p.sp follow alrik/benches with OUT held at VDD/2 and print ratio_error_pct = (I(OUT)/iin - 1) * 100. The sweep decks move OUT towards the rail at ss_cold to find the output's headroom, and device_off.sp reads the leakage of one device at ff_hot. Every deck loads cornerMOSlv.lib and cornerMOShv.lib with the same section (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs), and a Monte Carlo sample uses the _mismatch section of both with `.option seed=N` for samples 1 to 30.

Each ngspice process has its own run folder with a .spiceinit that sets one thread, ng_nomodcheck and one osdi line for each file in the kit's osdi folder. ngspice is started as `ngspice -b deck.sp` in that folder with SPICE_USERINIT_DIR pointing to it. A run that stops with an error, aborts, or prints no figure is shown as "failed" in the tables and makes the command exit with 1.

## Chosen sizes

The figures in this section are from `python3 study/mirrors.py` (results/mirror_hvn.md, mirror_hvp.md, mirror_n.md and checks.md). Worst error is the largest magnitude over tt, ss_cold and ff_hot and over the currents of the row, and sigma is over samples 1 to 30 at tt.

| Cell | Device | Size | Gate area of one side | Worst error | Sigma, 30 samples | Hand sigma |
|---|---|---|---|---|---|---|
| mirror_hvn | sg13_hv_nmos | 2 units of 2 x 9/10 (hvn_c) | 360 um2 | +0.33 % (ff_hot, 200 pA) | 1.49 % (200 pA), 1.45 % (10 nA) | 1.47 %, 1.42 % |
| mirror_hvp | sg13_hv_pmos | 2 units of 1 x 10/7 (hvp_d) | 140 um2 | +0.73 % (ff_hot, 200 pA) | 1.20 % (200 pA), 1.19 % (10 nA) | 1.35 %, 1.34 % |
| mirror_n | sg13_lv_nmos | 2 units of 3 x 2.5/10, cascode 3 x 0.25/10 (a) | 150 um2 | +1.44 % (ff_hot) | 1.36 % | 1.37 % |

The hand sigma is sqrt(2) A_VT / sqrt(W L) / (n U_T), with W L the gate area of one side, A_VT the kit's delvto_mm parameter (7 mV um for hv NMOS and 4.5 mV um for hv PMOS in models/sg13g2_moshv_mismatch.lib, 3.9 mV um for lv NMOS in models/sg13g2_moslv_mismatch.lib) and n U_T read off the nominal diode at tt between the current divided and multiplied by 1.25. For the cascoded mirror the slope is taken on XA, the gate of the lower devices. Every chosen size also holds its ratio within 1.1 % at the seven crossing corners (results/crossings.md).

## What the study shows

For the hv NMOS the ratio is set by the diode at ff_hot and 200 pA. A wide diode sits below 0.1 V there and its drain is not saturated, while the output sits at VDD/2. Two units of 10/10 with two fingers (hvn_f) read +3.2 % at 96 mV, and short wide devices (hvn_h) +24 % at 49 mV. We therefore put two devices in series in each unit, which lifts V(IN) to 161 mV and brings the error to +0.33 %. Of this, about 0.13 points is the output's own slope (DIBL and channel-length modulation) and 0.19 points the diode's drain. The output drains of hvn_c leak only 0.04 pA, and the model gives the hv NMOS no gate current and no GIDL.

For the hv PMOS at ff_hot and 200 pA, the drain junction leakage to the n-well is the largest term. For hvp_d the output drains leak 1.57 pA at VDD/2 against 0.64 pA for the input drains, which is 0.46 points of the +0.73 %. This leakage grows with the drain width, so fingers and extra units cost ratio at this corner (hvp_e reads +2.7 %). The junction areas of the layout will differ from the schematic's default ad and pd, so this figure must be checked again on the extracted netlist. GIDL shows only with the full 1.2 V across the drain (0.06 pA).

Longer devices leave more headroom at ss_cold. The IN of hvp_d sits at 127 mV at 10 nA, against 97 mV for hvp_c (6/10), and the NMOS that sinks the current into IN needs about 60 mV to stay within 5 % (OUT limit of the hv NMOS mirrors). hvp_b (10/6, 120 um2) meets the rows here as well, but its sigma over single blocks of 30 samples ranges from 1.27 % to 2.00 % (checks.md), so we took hvp_d, whose hand sigma of 1.35 % leaves room for another draw. mirror_hvn leaves 230 mV between IN and VDD at ss_cold and 10 nA, and both hv outputs hold their ratio within 5 % to within about 60 mV of their rail.

The sigma of 30 samples strays further than the table suggests. Over samples 1 to 200, hvp_b reads 1.49 % against 1.29 % for samples 1 to 30, and single blocks of 30 range from 1.27 % to 2.00 %. Which draw lands on which device depends on the netlist. The kit's subcircuit has its own branch for an even finger count, and the three cells with two or four fingers (hvn_f, hvn_h, hvp_e) all read 1.87 to 2.01 % on samples 1 to 30 against hand figures of 1.39 to 1.48 %, while hvn_f reads 1.56 % over 200 samples. Sign-off runs the extracted netlist with its dummies, which draws another set again. For this reason we sized for a hand sigma near 1.5 % or below.

The lv mirrors are for 10 nA and more. At the oscillator's currents the lv NMOS leaks at ff_hot as much as it carries, and the lv mirrors as built read +277 % (mirror_n) and +45 % (mirror_p) at 200 pA and +43 % and +5.8 % at 1 nA (results/lv_low_current.md). Below about 10 nA every mirror is therefore hv.

The mirror_n figures of the earlier study are reproduced by the kept decks (results/mirror_n.md). The plain 2/2 mirror reads +36.7 %, +21.1 % and +163.7 % at tt, ss_cold and ff_hot, with the diode at 28 mV at ff_hot. With the lower devices in parallel under a stacked cascode, XA sits at 9 mV and XB at 13 mV at ff_hot, and the error is +36.2 %. Mirror_n as built (one unit of three 5/10 in series, cascode three 0.5/10) puts XA at 50 mV, 128 mV and 203 mV at ff_hot, tt and ss_cold and reads +1.67 % at ff_hot. At ss_cold its IN sits at 533 mV and the output holds within 5 % down to 90 mV.

For the common-centroid rows, a cascode that is narrow against the lower devices is better at ff_hot. The input cascode is a diode whose drain sits only V(IN) - V(XA) above its source, and a wide cascode leaves it far from saturation, which shifts XB above XA. Cascode widths of 0.25, 0.5, 1 and 2.5 um give +1.44, +1.75, +2.30 and +4.16 %. We chose (a) for the lowest error that the library builds today. A cascode of the lower devices' width in the same chain needs six devices (c6, +1.88 %) to match the narrow cascode, and a cascode of six 0.25/10 devices (d_long) reads +0.17 %. Note that alrik.mirror gives the cascode row the same series count as the lower row, so c4, c6 and d_long need a change in the library before they can be built. The narrow cascode raises IN at ss_cold from 521 mV (b) to 549 mV.

The op results of the chosen sizes at ff_hot agree to four decimals with and without tight tolerances (results/checks.md). The dc sweeps for the headroom do not, because each sweep step starts from the last one and stops at the default abstol of 1 pA, which is 1 % of a 100 pA device current. The sweep decks therefore set abstol to 1 fA.

## Results files

| File | Contents |
|---|---|
| results/mirror_hvn.md | hv NMOS candidates: ratio error and V(IN) at tt, ss_cold and ff_hot for 200 pA, 1 nA and 10 nA, headroom at ss_cold, hand and Monte Carlo sigma |
| results/mirror_hvp.md | the same for the hv PMOS candidates |
| results/hv_leakage.md | terms of the ratio error at ff_hot and 200 pA, and the leakage of one device off at ff_hot |
| results/mirror_n.md | lv NMOS candidates at 10 nA: ratio error, V(IN), V(XA), V(XB), hand and Monte Carlo sigma, headroom at ss_cold |
| results/crossings.md | the chosen sizes at the seven crossing corners |
| results/lv_low_current.md | the lv mirrors as built, from 200 pA to 10 nA |
| results/checks.md | Monte Carlo variation, the hv mismatch section check, sigma over 30 and 200 samples, and the op tolerances |
| results/candidates.spice | the netlist of every candidate |

# Shield field study

`python3 study/shield_field.py` (about a minute and a half, numpy) solves the field in the cross-section of the shielded_route test cell on the stack of the kit's ITF file, and writes results/shield_field.md. It gives the coupling from the aggressor into the route per um, without shields and past shields of 0.29, 0.6 and 1 um, which Magic's extraction can't give because it stops every field at the first shape. doc/primitives.rst uses its figures for the default shield width of alrik.shielded_route.
