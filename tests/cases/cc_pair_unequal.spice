* A pair whose side B is twice as wide as side A, for the cc_pair bench
.subckt cc_pair GA GB DA DB S VDD
xa DA GA S VDD sg13_lv_pmos w=2u l=2u ng=1
xb DB GB S VDD sg13_lv_pmos w=4u l=2u ng=1
.ends cc_pair
