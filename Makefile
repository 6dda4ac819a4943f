PYTHON ?= python3
BUILD ?= build
CELLS = mirror_n mirror_p mirror_hvn mirror_hvp ring cc_pair isolated_nmos cap_array sc_switch shielded_route \
	mirror_n_fingers mirror_p_cascode mirror_n_series mirror_p_narrow mirror_hvn_small mirror_hvp_small \
	cc_pair_n_cascode cc_pair_hvp cc_pair_hvn_rows cap_array_small sc_switch_tgate sc_switch_series \
	shielded_route_bare shielded_route_metals
# Cells with no MOS, so no rings groups
WITHOUT_MOS = cap_array cap_array_small shielded_route shielded_route_bare shielded_route_metals

# xo32k cells drawn in xschem, netlisted with the sizing parameters in front
XO_SCHEMATICS = xo_iref xo_slicer xo_pulsegen xo_driver
# xo32k cells written as RTL, mapped to the kit's standard cells by Yosys
XO_RTL = xo_divider

.PHONY: all layouts params netlists images unit rings tubs signoff signoff-xo32k crossings xo32k-crossings xo32k-mc-cold study pending test clean

all: layouts netlists

params:
	$(PYTHON) -m xo32k.sizing --write xo32k/params.spice

netlists: $(XO_RTL:%=$(BUILD)/netlist/%.spice)
	$(if $(XO_SCHEMATICS),$(PYTHON) -m xo32k.netlist $(BUILD) $(XO_SCHEMATICS))

$(XO_RTL:%=$(BUILD)/netlist/%.spice): $(BUILD)/netlist/%.spice: xo32k/%.v xo32k/%.tcl xo32k/gatelevel.py signoff/xo32k.toml
	$(PYTHON) -m xo32k.gatelevel $(BUILD) $*

layouts:
	$(PYTHON) -m alrik.testcells $(BUILD) $(CELLS)

# Reads the built GDS only, so that a fault planted in it is not drawn over
rings:
	@status=0; for cell in $(filter-out $(WITHOUT_MOS),$(CELLS)); do \
	  $(PYTHON) -m alrik.rings $(BUILD)/gds/$$cell.gds signoff/rings/$$cell.toml --top $$cell || status=1; \
	done; exit $$status

# Signoff's Magic extraction takes any p-well over nBuLay as isolated, ring or no ring
tubs:
	$(PYTHON) -m alrik.tubs $(BUILD)/gds/isolated_nmos.gds BN BHN --substrate VSS --top isolated_nmos

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/primitives.toml

signoff-xo32k: netlists
	signoff run signoff/xo32k.toml

# Study outside CI: the mirror benches at the crossing corners, on the extracted netlists of the last run
crossings:
	signoff sim signoff/crossings.toml mirror_n mirror_p mirror_hvn mirror_hvp cc_pair -j 2 --samples 0 --out $(BUILD)/crossings \
	  --corner ss_cold_low,ff_hot_low,sf_cold_low,sf_hot_high,fs_cold_low,fs_hot_high,ff_cold_high,ss_hot_low

# Schematic images for doc/xo32k.rst, exported by xschem (outside CI)
images:
	for sch in xo32k/*.sch; do \
	  xschem --rcfile xo32k/xschemrc -q -x --svg --plotfile doc/images/$$(basename $$sch .sch).svg $$sch || exit 1; \
	done

# Study outside CI: timing_mc without mismatch at the crossing corners, on the schematic netlists
xo32k-crossings: netlists
	signoff sim signoff/xo32k-crossings.toml timing_mc --schematic -j 2 --samples 0 --out $(BUILD)/xo32k-crossings \
	  --corner ss_cold_low,ff_hot_low,sf_cold_low,sf_hot_high,fs_cold_low,fs_hot_high,ff_cold_high,ss_hot_low

# Study outside CI: 30 samples of timing_mc at ss_cold, to confirm the factor of 1.2 on the mismatch sigmas
xo32k-mc-cold: netlists
	signoff sim signoff/xo32k.toml timing_mc --schematic -j 2 --corner ss_cold --samples 30 --out $(BUILD)/xo32k-mc-cold

# Study outside CI: mirror sizes on schematic netlists, tables written to study/results/
study:
	$(PYTHON) study/mirrors.py -j 4

pending:
	@echo "Open items (signoff/pending):"
	@grep -v -e '^#' -e '^ *$$' signoff/pending

test: layouts netlists
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory rings || status=1; \
	$(MAKE) --no-print-directory tubs || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory signoff-xo32k || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
