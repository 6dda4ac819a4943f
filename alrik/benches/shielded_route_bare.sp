* shielded_route_bare coupling: the same route and aggressor without shields
* The shield sits on the supply, an AC ground like VSS. The circuit is all capacitors, so its level
* does not move the figure.
vshield shield 0 {vdd}
vagg agg 0 pwl(0 0 1n 0 1.1n 1)
* Only sets the victim's DC level; 1 Tohm on about 130 fF is a time constant of 0.13 s
rhold vic shield 1e12
xdut vic shield agg shielded_route_bare

.control
tran 10p 20n
meas tran before find v(vic) at=0.9n
meas tran after find v(vic) at=20n
let coupling_mv = (after - before)*1000
print coupling_mv
.endc

.end
