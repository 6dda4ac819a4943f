* The same cell with an lv input device on the tap
.subckt tap_user VDD VSS VTAP OUT
XP1 VDD VDD OUT VDD sg13_hv_pmos w=1u l=1u ng=1
x1 VDD VSS VTAP OUT tap_user_pair
.ends
.subckt tap_user_pair VDD VSS IN OUT
XN1 OUT IN TAIL VSS sg13_lv_nmos w=2u l=1u ng=1
XN2 VDD
+ TAIL TAIL VSS sg13_hv_nmos w=2u l=1u ng=1
.ends
