# xo_divider onto the kit's sg13g2 standard cells: yosys -c xo32k/xo_divider.tcl, outputs in $YOSYS_OUT
yosys -import

set here [file dirname [file normalize [info script]]]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out [expr {[info exists ::env(YOSYS_OUT)] ? $::env(YOSYS_OUT) : "build/yosys"}]
file mkdir $out

read_liberty -lib $liberty
read_verilog $here/xo_divider.v
synth -top xo_divider -flatten

# Only dfrbp_1: its Q_N gives INJ straight from the flop, and the count's low bit toggles without an inverter.
# The kit has no falling-edge flop, so dfflibmap puts an inverter on each clock pin and opt merges them into one.
dfflibmap -liberty $liberty -dont_use *dfrbpq* -dont_use *sdf* -dont_use *_2
opt
abc -liberty $liberty
opt_clean -purge

tee -o $out/xo_divider.stat stat -liberty $liberty
write_json $out/xo_divider.json
write_verilog -noattr -noexpr $out/xo_divider.v
