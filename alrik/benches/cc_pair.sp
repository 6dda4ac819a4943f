* cc_pair input offset with 10 nA of tail current, gates at 75 mV and drains at 0.3 V
vdd vdd 0 {vdd}
itail vdd s 10n
vda da 0 0.3
vdb db 0 0.3
vcm cm 0 75m
vd gp 0 0
ega ga cm gp 0 0.5
egb gb cm gp 0 -0.5
bdiff nd 0 v = 1e9*(i(vda) - i(vdb))
xdut ga gb da db s vdd cc_pair

.control
dc vd -30m 30m 0.05m
meas dc offset find v(gp) when v(nd)=0
let offset_mv = offset*1000
print offset_mv

* Capacitance of the two drains, then of the two gates, at 1 MHz, which shows the balance of the extracted wiring
alter @vda[acmag] = 1
alter @vdb[acmag] = 1
ac lin 1 1meg 1meg
let drain_ff = -imag(i(vda))/(2*pi*1meg)*1e15
let drain_balance_pct = 100*(imag(i(vda))/imag(i(vdb)) - 1)
print drain_ff drain_balance_pct
alter @vda[acmag] = 0
alter @vdb[acmag] = 0
alter @vcm[acmag] = 1
ac lin 1 1meg 1meg
let gate_ff = -imag(i(ega))/(2*pi*1meg)*1e15
let gate_balance_pct = 100*(imag(i(ega))/imag(i(egb)) - 1)
print gate_ff gate_balance_pct
.endc

.end
