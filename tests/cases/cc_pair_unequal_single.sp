* Each side of the unequal pair alone, at the bench's source voltage, 5 nA and 0.3 V on the drain
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
vdd vdd 0 0.9
vs s 0 {vs}
vg g 0 0
vda da 0 0.3
vdb db 0 0.3
xa da g s vdd sg13_lv_pmos w=2u l=2u ng=1
xb db g s vdd sg13_lv_pmos w=4u l=2u ng=1

.control
dc vg 0 0.3 0.1m
meas dc gate_a find v(g) when i(vda)=5n
meas dc gate_b find v(g) when i(vdb)=5n
let single_offset_mv = (gate_a - gate_b)*1000
print single_offset_mv
.endc

.end
