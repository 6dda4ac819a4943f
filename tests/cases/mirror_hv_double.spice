* hv mirrors of one input device and two output devices, under the benches' cell names
.subckt mirror_hvn IN OUT VSS
xm1 IN IN VSS VSS sg13_hv_nmos w=2u l=5u ng=1
xm2 OUT IN VSS VSS sg13_hv_nmos w=2u l=5u ng=1
xm3 OUT IN VSS VSS sg13_hv_nmos w=2u l=5u ng=1
.ends mirror_hvn
.subckt mirror_hvp IN OUT VDD
xm1 IN IN VDD VDD sg13_hv_pmos w=2u l=5u ng=1
xm2 OUT IN VDD VDD sg13_hv_pmos w=2u l=5u ng=1
xm3 OUT IN VDD VDD sg13_hv_pmos w=2u l=5u ng=1
.ends mirror_hvp
