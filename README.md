# alrik

alrik is a Python library of IHP SG13G2 layout primitives built on klayout.db and the kit's SG13_dev PCells. Every primitive draws its layout and writes its own SPICE subcircuit, dummies included, so LVS compares like with like. The first block built from it will be xo32k, a pulse-injection 32.768 kHz crystal oscillator for the always-on domain of a wake-up receiver.

```python
from alrik import mirror, guard_ring

core = mirror("sg13_hv_nmos", w=9.0, l=10.0, ratio=(2, 2), series=2, rows=2, placement="common_centroid",
              name="mirror_hvn_core")
cell = guard_ring(around=core, tap="ptap", net="VSS", name="mirror_hvn")
cell.write_gds("build/gds/mirror_hvn.gds")
cell.write_spice("build/netlist/mirror_hvn.spice")
```

## What is built

| Primitive | Module | Test cell |
|---|---|---|
| Mirror of sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos or sg13_hv_pmos, with dummies, interdigitated or common-centroid in one or two rows, series units, optional cascode | alrik/mirror.py | mirror_n, mirror_p, mirror_hvn, mirror_hvp, and six cells of other sizes and options |
| Common-centroid pair, ABBA over BAAB with one row drawn once and turned by 180 degrees, dummies, shared tail, optional cascode | alrik/cc_pair.py | cc_pair, cc_pair_n_cascode, cc_pair_hvp, cc_pair_hvn_rows |
| Capacitor array of cap_cmim unit groups, common-centroid, with a closed ring of dummy units and equal wiring for every unit | alrik/cap_array.py | cap_array, cap_array_small |
| Switch of one device or a transmission gate, optionally two in series, with half-size dummies and its own clock inverter | alrik/sc_switch.py | sc_switch |
| NMOS (lv or hv) in a p-well isolated by nBuLay and an n-well ring, with body, ring and substrate ports | alrik/isolated_nmos.py | isolated_nmos |
| Shielded route on one metal, shield wires on both sides and planes below and above, tied by cuts at a fixed pitch | alrik/shielded_route.py | shielded_route, shielded_route_bare, shielded_route_metals |
| One cap_cmim with both plates on Metal2 | alrik/mim.py | inside shielded_route and sc_switch |
| Single transistor with its source on the rail | alrik/mirror.py | inside ring |
| Guard ring, p+ around NMOS or n+ in n-well around PMOS, on the devices' bulk | alrik/guard_ring.py | ring, and around every transistor primitive |

Every primitive checks its device, sizes, grid and counts through alrik/devices.py before it draws. The lv mirrors are for currents of 10 nA and more. Below that the lv devices leak as much as they carry at 85 C, so the oscillator's pA mirrors are hv.

The rings check (alrik/rings.py) is our own. It reads a GDS with KLayout and reports, for each device group listed in signoff/rings/, whether a closed ring of the right tap type encloses the group, shares its well and is tied to the named net, and it fails any MOS gate of the cell that is in no group and not listed as standing outside one. We need it because the sign-off extraction gives R and C only.

The tubs check (alrik/tubs.py, `make tubs`) is our own too. Signoff's Magic extraction takes any p-well over nBuLay as isolated, so the check reads the GDS and passes a tub only where a closed n-well ring and nBuLay hold its body apart from the substrate.

The timing path of xo32k exists as schematics: xo_iref (the switched-capacitor reference), xo_slicer, xo_divider, xo_pulsegen and xo_driver. The oscillator is designed schematic first, so signoff/xo32k.toml lists each cell with no layout and signoff holds the rows to the schematic netlists. Each cell is drawn in xschem as xo32k/CELL.sch with its sub-circuits beside it (xo32k/CELL_*.sch) and netlisted in batch by `make netlists`, with the parameters of xo32k/params.spice in front. xo32k/params.spice is written by the sizing code (`make params`), which reads the crystal from xo32k/crystal.toml and the leakage of the pA devices from ngspice DC runs at the three corners. The divider is Verilog (xo32k/xo_divider.v) mapped to sg13g2 standard cells by Yosys. The bench timing_mc runs the five cells on the crystal model through one injection, and signoff holds it to the specification's mismatch rows and to our own timing rows. The Pierce stage, the top cell, every layout of xo32k and the hand-over views are not built yet. signoff/pending lists each of them, every figure that is not met yet, and the items of the primitives that signoff can't judge.

doc/primitives.rst describes the primitives, the test cells, their benches and results. The mirror sizes come from a study of schematic netlists kept in study/ (`make study`, outside CI), and so does a field solve of the shielded route's cross-section (`python3 study/shield_field.py`, which needs numpy). `make crossings` runs the mirror and pair benches at the crossing corners on the extracted netlists of the last sign-off run. `make xo32k-crossings` runs timing_mc at the crossing corners and `make xo32k-mc-cold` runs its 30 samples at ss_cold, both outside CI. doc/design_review.rst keeps the design reviews of the xo32k plan, and doc/xo32k.rst describes the xo32k cells as built and the rules that the reviews set.

## Tools

The project needs the IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2), KLayout's Python module (pip klayout, or $PYTHON_EXE), ngspice, Magic, Netgen, xschem, Yosys and Icarus Verilog, and the sign-off command `signoff` (see `signoff help`). signoff runs the kit's DRC and LVS, extracts parasitics, runs our benches on the extracted netlists at the locked corners and holds each figure against the specification in signoff/primitives.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

## Set-up

Main job, which builds every layout and netlist from source into build/:

```sh
python3 -m pip install -e . && make
```

Tests, which build the layouts and netlists, run the unit tests, the rings check and the tubs check, run `signoff run signoff/primitives.toml` and `signoff run signoff/xo32k.toml` whole and print signoff/pending:

```sh
python3 -m pip install -e ".[test]" && make test
```

`make test` fails when any of them fails. CI runs .ci/run, which installs the Python packages and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| alrik/ | the primitive library, the test cells, the rings check and the benches (alrik/benches/) |
| xo32k/ | crystal model and sizing code of the oscillator, its xschem schematics and symbols, the divider's Verilog and Yosys script, the netlist writers and the benches (xo32k/benches/) |
| study/ | the mirror sizing study (decks, runner and result tables) and the shield field solve |
| signoff/ | the sign-off configuration, the copied limits, the rings groups and signoff/pending |
| tests/ | unit tests, our own inputs and generators of damaged layouts (tests/cases/), files from elsewhere (tests/fixtures/) and planted faults (tests/faults/) |
| doc/ | design review and design notes |

The specification files signoff/*.limits.toml are copies of the locked ones and are never edited.
