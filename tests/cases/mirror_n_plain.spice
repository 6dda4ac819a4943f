* Plain NMOS mirror of the mirror_n bottom unit, under the bench's cell name
.subckt mirror_n IN OUT VSS
xm1 IN IN VSS VSS sg13_lv_nmos w=5u l=10u ng=1
xm2 OUT IN VSS VSS sg13_lv_nmos w=5u l=10u ng=1
.ends mirror_n
