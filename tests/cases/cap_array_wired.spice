* cap_array with 2.7 fF of wiring on TOP_C1 alone, about 1 % of one unit
.subckt cap_array TOP_C1 TOP_C8 BOTTOM
xA TOP_C1 BOTTOM cap_cmim w=13.36u l=13.36u
cwire TOP_C1 BOTTOM 2.7f
xB1 TOP_C8 BOTTOM cap_cmim w=13.36u l=13.36u
xB2 TOP_C8 BOTTOM cap_cmim w=13.36u l=13.36u
xB3 TOP_C8 BOTTOM cap_cmim w=13.36u l=13.36u
xB4 TOP_C8 BOTTOM cap_cmim w=13.36u l=13.36u
xB5 TOP_C8 BOTTOM cap_cmim w=13.36u l=13.36u
xB6 TOP_C8 BOTTOM cap_cmim w=13.36u l=13.36u
xB7 TOP_C8 BOTTOM cap_cmim w=13.36u l=13.36u
xB8 TOP_C8 BOTTOM cap_cmim w=13.36u l=13.36u
.ends cap_array
