kelstack equaliser sweep: OTA offset over its input range
* ----------------------------------------------------------------------------
* equaliser_sweep.sp  equaliser offset with d1 swept from 0.4 to 1.1 V
* ----------------------------------------------------------------------------
* The DAC drives rep_d, the mirror's OTA drives a copy of the replica (16
* fingers of M1's geometry, as in pa_stack) and d1 is forced by the bench, so
* rep_d - d1 is the OTA's offset at that common mode with the loop closed.

.include drive_sources.spice

.param vbat     = 3.0
.param vdd      = 1.8
.param code     = 8
.param high     = 1
.param pd_start = 0
.param t_enable = 0

xdac    iref rep_d trim3 trim2 trim1 trim0 pd vdd 0 pa_trim_dac
xmirror rep_d d1 rep_g rep_g rep_g g1 pd vdd 0 pa_mirror
xrep    rep_d rep_g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=16
+ ad=6.6 as=6.6 pd=45.28 ps=45.28

* M1's gate load on the feed, and d1 from a 50 ohm source
cg1     g1 0 2p
vd1     d1_source 0 0.7
rd1     d1_source d1 50

.control
dc vd1 0.4 1.1 0.05
let offset = 1e3 * (v(rep_d) - v(d1))
print v(d1) offset v(rep_g)
meas dc offset_low_mv find offset at=0.4
meas dc offset_high_mv find offset at=1.1
let offset_worst_mv = vecmax(abs(offset))
print offset_worst_mv
.endc
