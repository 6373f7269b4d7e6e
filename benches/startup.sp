kelstack start-up bench: supplies ramped, pd released, then both setting changes
* ----------------------------------------------------------------------------
* startup.sp  supply ramp, power-down release and bias settling
* ----------------------------------------------------------------------------
* Both supplies ramp from zero in 1 us with pd held high, as at battery
* insertion; pd falls at t_enable and every gate bias must settle from there.
* The setting then falls to low at t_low and returns to high at t_high while
* enabled, and the gates must settle again after each change.

.include ../spice/kelstack_core.spice
.include ../spice/pa_offcore.spice

.param vbat     = 3.0
.param vdd      = 1.8
.param code     = 8
.param t_enable = 3u
.param t_low    = 12u
.param t_high   = 21u
.param t_stop   = 30u

* supplies ramped from zero
vbat   battery    0 pwl(0 0 1u {vbat})
rbat   battery    vbat_node 0.1
vmacro vbat_node  vbat       0
vboard vbat_node  vbat_board 0
vcore  core_rail  0 pwl(0 0 1u {vdd})
rcore  core_rail  vdd 0.1

* reference, power-down and code follow the core rail
biref  vdd iref i = 10u * (1 - exp(-(v(vdd) - v(iref)) / 0.05))
riref  vdd iref 10meg
vpd    pd_source 0 pwl(0 0 1u {vdd} {t_enable} {vdd} {t_enable + 1n} 0)
rpd    pd_source pd 1k
vtrim3 trim3_source 0 pwl(0 0 1u {vdd * floor(code / 8)})
vtrim2 trim2_source 0 pwl(0 0 1u {vdd * (floor(code / 4) - 2 * floor(code / 8))})
vtrim1 trim1_source 0 pwl(0 0 1u {vdd * (floor(code / 2) - 2 * floor(code / 4))})
vtrim0 trim0_source 0 pwl(0 0 1u {vdd * (code - 2 * floor(code / 2))})
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
vhigh  high_source 0 pwl(0 0 1u {vdd} {t_low} {vdd} {t_low + 1n} 0 {t_high} 0 {t_high + 1n} {vdd})
rhigh  high_source high 1k

xcore rf_in rf_drain vbat vdd 0 iref pd trim3 trim2 trim1 trim0 high kelstack_core
xoff  rf_drain vbat_board rf_out pa_offcore
rload rf_out 0 50
rrf   rf_in  0 50

.tran 2n {t_stop}

* read back by startup_post.tcl
.csparam t_enable = {t_enable}
.csparam t_low    = {t_low}
.csparam t_high   = {t_high}

.control
save v(xcore.drive) v(xcore.xloops.g1) v(xcore.xloops.g2) v(xcore.xloops.g3) v(xcore.xloops.g4)
+ v(xcore.xloops.g1b)
+ v(xcore.rep_g) v(xcore.xloops.rep_d) v(xcore.xloops.d1) v(pd) i(vbat) i(v.xcore.xloops.vdriver)
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xcore.drive) v(xcore.xloops.g1) v(xcore.xloops.g2) v(xcore.xloops.g3) v(xcore.xloops.g4)
+ v(xcore.xloops.g1b)
+ v(xcore.rep_g) v(xcore.xloops.rep_d) v(xcore.xloops.d1) v(pd) i(vbat) i(v.xcore.xloops.vdriver)
echo "t_enable $&t_enable" > startup_settings.txt
echo "t_low $&t_low" >> startup_settings.txt
echo "t_high $&t_high" >> startup_settings.txt
.endc
