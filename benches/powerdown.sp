kelstack power-down bench: battery current and stack stress with pd held high
* ----------------------------------------------------------------------------
* powerdown.sp  battery current and stack stress in power-down
* ----------------------------------------------------------------------------
* The current is read from a transient, since a failed operating point would
* pass for one. The ladder's share comes through vmacro, the stack's through
* vboard and the choke.

.include ../spice/kelstack_core.spice
.include ../spice/pa_offcore.spice
.include drive_sources.spice

.param vbat     = 3.6
.param vdd      = 1.8
.param code     = 8
.param pd_start = {vdd}
.param t_enable = 1

xcore rf_in rf_drain vbat vdd 0 iref pd trim3 trim2 trim1 trim0 kelstack_core
xoff  rf_drain vbat_board rf_out pa_offcore
rload rf_out 0 50
rrf   rf_in  0 50

.tran 10n 4u

.control
save v(rf_drain) v(xcore.xloops.d3) v(xcore.xloops.d2) v(xcore.xloops.d1)
+ v(xcore.xloops.xstack.gate4) v(xcore.xloops.xstack.gate3) v(xcore.xloops.xstack.gate2) v(xcore.xloops.g1)
+ i(vbat) i(vmacro) i(vboard) i(vcore)
run
meas tran battery avg i(vbat)   from=2u to=4u
meas tran macro   avg i(vmacro) from=2u to=4u
meas tran board   avg i(vboard) from=2u to=4u
meas tran core    avg i(vcore)  from=2u to=4u
let ibat_ua    = -1e6 * battery
let iladder_ua = 1e6 * macro
let istack_ua  = 1e6 * board
let idd_ua     = -1e6 * core
print ibat_ua iladder_ua istack_ua idd_ua
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt v(rf_drain) v(xcore.xloops.d3) v(xcore.xloops.d2) v(xcore.xloops.d1) v(xcore.xloops.xstack.gate4) v(xcore.xloops.xstack.gate3) v(xcore.xloops.xstack.gate2) v(xcore.xloops.g1)
.endc
