kelstack equaliser loop bench: loop gain of the replica's drain equaliser
* ----------------------------------------------------------------------------
* equaliser_loop.sp  loop gain of the drain equaliser
* ----------------------------------------------------------------------------
* The loop is broken at the OTA's output, between rep_g and the net that
* feeds both the replica's gate and g1, by a two-injection probe, with the
* whole core biased around it. Both paths back to the OTA (through the
* replica's drain, and through M1, d1 and the filter) are inside the loop. The phase
* is read wrapped to +-180 degrees: unwrapped, it jumps a whole turn where the
* two injections nearly cancel. phase_dc shows that the loop starts at 0.

.include ../spice/kelstack_core.spice
.include ../spice/pa_offcore.spice
.include drive_sources.spice

.param vbat     = 3.0
.param vdd      = 1.8
.param code     = 8
.param pd_start = 0
.param t_enable = 0

xbody  rf_in rf_drain vbat vdd 0 iref pd trim3 trim2 trim1 trim0 drive drive rep_g rep_gate
+ kelstack_loops
xoff   rf_drain vbat_board rf_out pa_offcore
rload  rf_out 0 50
rrf    rf_in  0 50

* probe, + toward the replica
vinj   rep_gate rep_g dc 0 ac 1
iinj   0 rep_gate dc 0 ac 0

.control
ac dec 40 1k 10g
let tv = -v(rep_g) / v(rep_gate)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 10g
let iv = i(vinj)
let ti = iv / (1 - iv)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain = db(loop)
let phase = 180 / pi * ph(loop)
meas ac dc_loop_gain_db find gain at=1k
meas ac phase_dc find phase at=1k
meas ac unity_hz when gain=0
meas ac phase_unity find phase when gain=0
let phase_margin_deg = 180 + phase_unity
print phase_margin_deg
meas ac gain_rf_db max gain from=1e9 to=1e10
.endc
