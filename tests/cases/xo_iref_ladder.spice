* xo_iref ladder with VTAP two devices up, for tests/test_xo_iref.py
.subckt xo_iref VDD VSS START CLK4K VTAP IBS IBT IBP
XML5 LAD4 LAD4 VDD VDD sg13_hv_pmos w=120u l=2u ng=12 m=1
XML4 LAD3 LAD3 LAD4 LAD4 sg13_hv_pmos w=120u l=2u ng=12 m=1
XML3 VTAP VTAP LAD3 LAD3 sg13_hv_pmos w=120u l=2u ng=12 m=1
XML2 VREF VREF VTAP VTAP sg13_hv_pmos w=120u l=2u ng=12 m=1
XML1 VSS VSS VREF VREF sg13_hv_pmos w=120u l=2u ng=12 m=1
XMPD PG PG VDD VDD sg13_hv_pmos w=10u l=10u ng=1 m=1
XM1 VREG PG VDD VDD sg13_hv_pmos w=40u l=10u ng=4 m=1
.ends
