* Finger width of the kit's MOS models: one device of ng fingers against single fingers
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
vd d 0 0.6
vg g 0 0.6
vh dh 0 1.2
vgh gh 0 1.2
xlv_two d g 0 0 sg13_lv_nmos w=0.3u l=1u ng=2
xlv_one d g 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
xlv_wide d g 0 0 sg13_lv_nmos w=0.3u l=1u ng=1
xhv_two dh gh 0 0 sg13_hv_nmos w=0.6u l=1u ng=2
xhv_one dh gh 0 0 sg13_hv_nmos w=0.3u l=1u ng=1
xhv_wide dh gh 0 0 sg13_hv_nmos w=0.6u l=1u ng=1
.control
op
let lv_two = @n.xlv_two.nsg13_lv_nmos[ids]
let lv_one = @n.xlv_one.nsg13_lv_nmos[ids]
let lv_wide = @n.xlv_wide.nsg13_lv_nmos[ids]
let hv_two = @n.xhv_two.nsg13_hv_nmos[ids]
let hv_one = @n.xhv_one.nsg13_hv_nmos[ids]
let hv_wide = @n.xhv_wide.nsg13_hv_nmos[ids]
print lv_two lv_one lv_wide hv_two hv_one hv_wide
.endc
.end
