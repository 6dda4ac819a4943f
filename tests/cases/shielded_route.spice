* The shielded victim on its 100 fF cap_cmim, where the aggressor reaches only the shield net, near
* what signoff extracts from shielded_route; written for the bench test
.subckt shielded_route VIC SHIELD AGG
X0 VIC SHIELD cap_cmim l=8.165u w=8.165u
Cagg AGG SHIELD 8.2f
Cshield SHIELD VIC 46f
Csubstrate VIC 0 1.7f
Cplane SHIELD 0 25f
.ends shielded_route
