xo_iref restart: settle from START, then a second run that starts from the settled state through .ic
* The pattern for a block bench: the first run settles the reference, its last values at a
* CLK4K period boundary go into the parameters of the .ic lines, and after reset the second run
* starts there with START low. The first run's .ic values are its own operating point.
.include $ROOT/xo32k/params.spice
.param vdd=0.9
.param period={1/xo_f4k}
.param tstart=1m
.param restart=0
.param s_vreg=0 s_vcap=0 s_pg=0 s_x1=0 s_xb=0 s_tail1=0 s_tail2=0 s_a2m=0 s_nb=0 s_d2=0
.param s_vref=0 s_lad2=0 s_vtap=0 s_lad4=0 s_ta=0 s_tb=0 s_count=0 s_countb=0 s_done=0 s_startup=0
.param s_count_net5=0 s_count_net2=0 s_done_net5=0 s_done_net2=0
.options gmin=1e-15 cshunt=1e-15 xmu=0.3

vsupply vdd 0 {vdd}
vss vss 0 0
vstartn startn 0 pwl(0 {1-restart} {tstart} {1-restart} {tstart+10n} 0)
vclkn clkn 0 pulse(0 1 {period/4} 10n 10n {period/2-10n} {period})
bstart start 0 v=v(vdd)*v(startn)
bclk clk4k 0 v=v(vdd)*v(clkn)
xref vdd vss start clk4k vtap ibs ibt ibp xo_iref
bload vload 0 v=v(vdd)
vms vload ls 0
vmt vload lt 0
vmp vload lp 0
xls ibs ibs ls ls sg13_hv_pmos w=10u l=10u ng=1 m=1
xlt ibt ibt lt lt sg13_hv_pmos w=10u l=10u ng=1 m=1
xlp ibp ibp lp lp sg13_hv_pmos w=10u l=10u ng=1 m=1

.ic v(xref.vreg)={s_vreg} v(xref.vcap)={s_vcap} v(xref.pg)={s_pg} v(xref.x1)={s_x1} v(xref.xb)={s_xb}
.ic v(xref.tail1)={s_tail1} v(xref.tail2)={s_tail2} v(xref.a2m)={s_a2m} v(xref.nb)={s_nb} v(xref.d2)={s_d2}
.ic v(xref.vref)={s_vref} v(xref.lad2)={s_lad2} v(vtap)={s_vtap} v(xref.lad4)={s_lad4}
.ic v(xref.ta)={s_ta} v(xref.tb)={s_tb} v(xref.count)={s_count} v(xref.countb)={s_countb}
.ic v(xref.done)={s_done} v(xref.startup)={s_startup}
.ic v(xref.x7.net5)={s_count_net5} v(xref.x7.net2)={s_count_net2} v(xref.x8.net5)={s_done_net5} v(xref.x8.net2)={s_done_net2}

.control
* the first run's .ic values: its own operating point with START high
op
foreach node vreg vcap pg x1 xb tail1 tail2 a2m nb d2 vref lad2 lad4 ta tb count countb done startup
  let value = v(xref.$node)
  set value = $&value
  alterparam s_$node = $value
end
let value = v(vtap)
set value = $&value
alterparam s_vtap = $value
let value = v(xref.x7.net5)
set value = $&value
alterparam s_count_net5 = $value
let value = v(xref.x7.net2)
set value = $&value
alterparam s_count_net2 = $value
let value = v(xref.x8.net5)
set value = $&value
alterparam s_done_net5 = $value
let value = v(xref.x8.net2)
set value = $&value
alterparam s_done_net2 = $value
reset

* settle, ending on a period boundary
tran 10u 18.06640625m
meas tran iref_first avg i(vms) from=17.08984375m to=18.06640625m
set iref_first = $&iref_first
foreach node vreg vcap pg x1 xb tail1 tail2 a2m nb d2 vref lad2 lad4 ta tb count countb done startup
  let value = v(xref.$node)[length(v(xref.$node)) - 1]
  set value = $&value
  alterparam s_$node = $value
end
let value = v(vtap)[length(v(vtap)) - 1]
set value = $&value
alterparam s_vtap = $value
let value = v(xref.x7.net5)[length(v(xref.x7.net5)) - 1]
set value = $&value
alterparam s_count_net5 = $value
let value = v(xref.x7.net2)[length(v(xref.x7.net2)) - 1]
set value = $&value
alterparam s_count_net2 = $value
let value = v(xref.x8.net5)[length(v(xref.x8.net5)) - 1]
set value = $&value
alterparam s_done_net5 = $value
let value = v(xref.x8.net2)[length(v(xref.x8.net2)) - 1]
set value = $&value
alterparam s_done_net2 = $value
alterparam restart = 1
reset

* second run from the settled state, START low throughout
tran 10u 0.9765625m
meas tran iref_second avg i(vms) from=0 to=0.9765625m
let restart_error_pct = (iref_second/$iref_first - 1)*100
let iref_restart_pa = iref_second*1e12
print iref_restart_pa restart_error_pct
.endc
.end
