xo_iref restart: settle from START, then a second run from the settled state held through bench switches
* The first run settles the reference and ends on a CLK4K period boundary. Its last values go
* into the hold sources by alterparam, and after reset the second run takes its operating point
* with every state node tied to its source through a closed switch. The switches open after 2 ns
* and START stays low. In the first run the switches are open throughout.
.include $ROOT/xo32k/params.spice
.param vdd=0.9
.param period={1/xo_f4k}
.param tstart=1m
.param restart=0
.param s_vreg=0 s_vcap=0 s_pg=0 s_x1=0 s_xb=0 s_tail1=0 s_tail2=0 s_a2m=0 s_nb=0 s_d2=0
.param s_vref=0 s_lad2=0 s_lad4=0 s_ta=0 s_tb=0 s_count=0 s_countb=0 s_done=0 s_startup=0
.param s_vtap=0 s_x7net5=0 s_x7net2=0 s_x8net5=0 s_x8net2=0
.options gmin=1e-15 cshunt=1e-15 xmu=0.3
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e15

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

* hold switches, closed for the operating point of the second run only
vhold hold 0 pwl(0 {restart} 1n {restart} 2n 0)
.subckt holdnode node control value=0
vset set 0 {value}
sset node set control 0 hold
.ends
xhvreg xref.vreg hold holdnode value={s_vreg}
xhvcap xref.xsc.vcap hold holdnode value={s_vcap}
xhpg xref.pg hold holdnode value={s_pg}
xhx1 xref.xa1.x1 hold holdnode value={s_x1}
xhxb xref.xa1.xb hold holdnode value={s_xb}
xhtail1 xref.tail1 hold holdnode value={s_tail1}
xhtail2 xref.xa2.tail2 hold holdnode value={s_tail2}
xha2m xref.xa2.a2m hold holdnode value={s_a2m}
xhnb xref.nb hold holdnode value={s_nb}
xhd2 xref.d2 hold holdnode value={s_d2}
xhvref xref.vref hold holdnode value={s_vref}
xhlad2 xref.lad2 hold holdnode value={s_lad2}
xhvtap vtap hold holdnode value={s_vtap}
xhlad4 xref.lad4 hold holdnode value={s_lad4}
xhta xref.xcount.ta hold holdnode value={s_ta}
xhtb xref.xcount.tb hold holdnode value={s_tb}
xhcount xref.xcount.count hold holdnode value={s_count}
xhcountb xref.xcount.countb hold holdnode value={s_countb}
xhdone xref.done hold holdnode value={s_done}
xhstartup xref.startup hold holdnode value={s_startup}
xhx7net5 xref.xcount.x7.net5 hold holdnode value={s_x7net5}
xhx7net2 xref.xcount.x7.net2 hold holdnode value={s_x7net2}
xhx8net5 xref.xcount.x8.net5 hold holdnode value={s_x8net5}
xhx8net2 xref.xcount.x8.net2 hold holdnode value={s_x8net2}

.control
* settle from START, ending on a period boundary
tran 20u 20.01953125m
meas tran iref_first avg i(vms) from=19.775390625m to=20.01953125m
set iref_first = $&iref_first

* last values into the hold sources, first the nodes between the subcircuits
foreach node vreg pg tail1 nb d2 vref lad2 lad4 done startup
  let value = v(xref.$node)[length(v(xref.$node)) - 1]
  alterparam s_$node = $&value
end
foreach node x1 xb
  let value = v(xref.xa1.$node)[length(v(xref.xa1.$node)) - 1]
  alterparam s_$node = $&value
end
foreach node tail2 a2m
  let value = v(xref.xa2.$node)[length(v(xref.xa2.$node)) - 1]
  alterparam s_$node = $&value
end
let value = v(xref.xsc.vcap)[length(v(xref.xsc.vcap)) - 1]
alterparam s_vcap = $&value
foreach node ta tb count countb
  let value = v(xref.xcount.$node)[length(v(xref.xcount.$node)) - 1]
  alterparam s_$node = $&value
end
let value = v(vtap)[length(v(vtap)) - 1]
alterparam s_vtap = $&value
foreach latch net5 net2
  let value = v(xref.xcount.x7.$latch)[length(v(xref.xcount.x7.$latch)) - 1]
  alterparam s_x7$latch = $&value
  let value = v(xref.xcount.x8.$latch)[length(v(xref.xcount.x8.$latch)) - 1]
  alterparam s_x8$latch = $&value
end
alterparam restart = 1
reset

* second run from the held state, START low throughout, compared period by period
tran 20u 0.48828125m
meas tran iref_second avg i(vms) from=0 to=0.244140625m
let restart_error_pct = (iref_second/$iref_first - 1)*100
let iref_restart_pa = iref_second*1e12
print iref_restart_pa restart_error_pct
.endc
.end
