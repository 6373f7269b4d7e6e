kelstack power-down bench: entry from the active state, then battery current and stack stress
* ----------------------------------------------------------------------------
* powerdown.sp  power-down entry, battery current and stack stress
* ----------------------------------------------------------------------------
* The macro starts active and pd rises at t_entry, so the active ladder string
* must let go of every tap it shares. Currents are read from the transient,
* since a failed operating point would pass for one. The ladder's share comes
* through vmacro, the stack's through vboard and the choke.

.include ../spice/kelstack_core.spice
.include ../spice/pa_offcore.spice
.include drive_sources.spice

.param vbat     = 3.6
.param vdd      = 1.8
.param code     = 8
.param high     = 1
.param pd_start = 0
.param t_enable = 1
.param t_entry  = 1u

xcore rf_in rf_drain vbat vdd 0 iref pd_macro trim3 trim2 trim1 trim0 high kelstack_core
xoff  rf_drain vbat_board rf_out pa_offcore
rload rf_out 0 50
rrf   rf_in  0 50

* pd rises on top of the held-low source of drive_sources
ventry pd_macro pd pwl(0 0 {t_entry} 0 {t_entry + 1n} {vdd})

.tran 10n 6u

.control
save v(rf_drain) v(xcore.xloops.d3) v(xcore.xloops.d2) v(xcore.xloops.d1)
+ v(xcore.xloops.xstack.gate4) v(xcore.xloops.xstack.gate3) v(xcore.xloops.xstack.gate2) v(xcore.xloops.g1)
+ v(xcore.xloops.g2) v(xcore.xloops.g3) v(xcore.xloops.g4)
+ i(vbat) i(vmacro) i(vboard) i(vcore)
run
meas tran battery avg i(vbat)   from=4u to=6u
meas tran macro   avg i(vmacro) from=4u to=6u
meas tran board   avg i(vboard) from=4u to=6u
meas tran core    avg i(vcore)  from=4u to=6u
meas tran tap2    avg v(xcore.xloops.g2) from=4u to=6u
meas tran tap3    avg v(xcore.xloops.g3) from=4u to=6u
meas tran tap4    avg v(xcore.xloops.g4) from=4u to=6u
meas tran active  avg i(vbat)   from=0.5u to=0.9u
let ibat_ua    = -1e6 * battery
let iladder_ua = 1e6 * macro
let istack_ua  = 1e6 * board
let idd_ua     = -1e6 * core
let ibat_active_ma = -1e3 * active
let tap2_v = tap2
let tap3_v = tap3
let tap4_v = tap4
print ibat_ua iladder_ua istack_ua idd_ua ibat_active_ma tap2_v tap3_v tap4_v
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt v(rf_drain) v(xcore.xloops.d3) v(xcore.xloops.d2) v(xcore.xloops.d1) v(xcore.xloops.xstack.gate4) v(xcore.xloops.xstack.gate3) v(xcore.xloops.xstack.gate2) v(xcore.xloops.g1)
.endc
