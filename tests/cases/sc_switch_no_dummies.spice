* The sc_switch test cell without its two dummies, under the bench's cell name
.subckt sc_switch IN HOLD CLK VDD VSS
xMNI1 CLKB CLK VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xMNSF0 HOLD CLK IN VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xMNSF1 HOLD CLK IN VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xMPI1 CLKB CLK VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1
xC0 HOLD VSS cap_cmim w=8.12u l=8.12u
.ends sc_switch
