* The victim on its 100 fF cap_cmim with 1.5 fF to the aggressor, 0.7 fF to the shield net and 7 fF to
* the substrate, near what signoff extracts from shielded_route_bare; written for the bench test
.subckt shielded_route_bare VIC SHIELD AGG
X0 VIC SHIELD cap_cmim l=8.165u w=8.165u
Cagg AGG VIC 1.5f
Cshield SHIELD VIC 0.7f
Csubstrate VIC 0 7f
Caggressor AGG 0 1.6f
.ends shielded_route_bare
