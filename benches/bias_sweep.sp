kelstack bias sweep: quiescent Vds of each stacked device over the battery range
* ----------------------------------------------------------------------------
* bias_sweep.sp  quiescent Vds of M1 to M4 at 2.4, 3.0 and 3.6 V
* ----------------------------------------------------------------------------

.include ../spice/kelstack_core.spice
.include ../spice/pa_offcore.spice
.include drive_sources.spice

.param vbat     = 3.0
.param vdd      = 1.8
.param code     = 8
.param high     = 1
.param pd_start = 0
.param t_enable = 0

xcore rf_in rf_drain vbat vdd 0 iref pd trim3 trim2 trim1 trim0 high kelstack_core
xoff  rf_drain vbat_board rf_out pa_offcore
rload rf_out 0 50
rrf   rf_in  0 50

* Each battery gets its own op, and every op starts from the equaliser's dead
* state: M1 hard on, d1 near ground and the replica's drain at ground. A dc
* sweep can instead carry the biased solution from one battery to the next.
* The row fails if the dead state holds at any battery.
.nodeset v(xcore.rep_g)=1.3 v(xcore.xloops.g1)=1.3 v(xcore.xloops.rep_d)=0 v(xcore.xloops.d1)=0.15

.control

* one seeded operating point per battery
compose batteries values 2.4 3.0 3.6
let points  = length(batteries)
let battery = vector(points)
let d1      = vector(points)
let d2      = vector(points)
let d3      = vector(points)
let drain   = vector(points)
let rep_d   = vector(points)
let rep_g   = vector(points)
let imacro  = vector(points)
let point   = 0
while point < points
  let setting = const.batteries[const.point]
  alter vbat dc = $&setting
  op
  let const.battery[const.point] = v(vbat)
  let const.d1[const.point]      = v(xcore.xloops.d1)
  let const.d2[const.point]      = v(xcore.xloops.d2)
  let const.d3[const.point]      = v(xcore.xloops.d3)
  let const.drain[const.point]   = v(rf_drain)
  let const.rep_d[const.point]   = v(xcore.xloops.rep_d)
  let const.rep_g[const.point]   = v(xcore.rep_g)
  let const.imacro[const.point]  = i(vmacro)
  let const.point = const.point + 1
end
setplot const

* stacked drains
let share = battery / 4
let vds1  = d1
let vds2  = d2 - d1
let vds3  = d3 - d2
let vds4  = drain - d3
print battery vds1 vds2 vds3 vds4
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
let equaliser_error = 1e3 * (rep_d - d1)
print battery rep_d d1 equaliser_error rep_g imacro
let equaliser_error_mv = vecmax(abs(equaliser_error))
print equaliser_error_mv
.endc
