kelstack bias sweep: quiescent Vds of each stacked device over the battery range
* ----------------------------------------------------------------------------
* bias_sweep.sp  quiescent Vds of M1 to M4 from 2.4 to 3.6 V
* ----------------------------------------------------------------------------

.include ../spice/kelstack_core.spice
.include ../spice/pa_offcore.spice
.include drive_sources.spice

.param vbat     = 3.0
.param vdd      = 1.8
.param code     = 8
.param pd_start = 0
.param t_enable = 0

xcore rf_in rf_drain vbat vdd 0 iref pd trim3 trim2 trim1 trim0 kelstack_core
xoff  rf_drain vbat_board rf_out pa_offcore
rload rf_out 0 50
rrf   rf_in  0 50

* The sweep starts from the equaliser's dead state, with M1 hard on, d1 near
* ground and the replica's drain at ground. The row then fails if that state
* holds at any battery.
.nodeset v(xcore.rep_g)=1.3 v(xcore.xloops.g1)=1.3 v(xcore.xloops.rep_d)=0 v(xcore.xloops.d1)=0.15

.control
dc vbat 2.4 3.6 0.6
let share = v(vbat) / 4
let vds1 = v(xcore.xloops.d1)
let vds2 = v(xcore.xloops.d2) - v(xcore.xloops.d1)
let vds3 = v(xcore.xloops.d3) - v(xcore.xloops.d2)
let vds4 = v(rf_drain) - v(xcore.xloops.d3)
print v(vbat) vds1 vds2 vds3 vds4
let error1 = vecmax(abs(vds1 / share - 1))
let error2 = vecmax(abs(vds2 / share - 1))
let error3 = vecmax(abs(vds3 / share - 1))
let error4 = vecmax(abs(vds4 / share - 1))
let worst = error1
if error2 > worst
  let worst = error2
end
if error3 > worst
  let worst = error3
end
if error4 > worst
  let worst = error4
end
let vds_error_pct = 100 * worst
print vds_error_pct

* drain equaliser
let equaliser_error = 1e3 * (v(xcore.xloops.rep_d) - v(xcore.xloops.d1))
print v(vbat) v(xcore.xloops.d1) equaliser_error v(xcore.rep_g) i(vmacro)
let equaliser_error_mv = vecmax(abs(equaliser_error))
print equaliser_error_mv
.endc
