kelstack stack cell bench: M1 against its replica at equal bias
* ----------------------------------------------------------------------------
* stack_cell.sp  M1 to replica current ratio of the power stack
* ----------------------------------------------------------------------------
* The replica's drain source is reset twice from the last operating point, so
* that rep_d sits on d1 and M1 and MR see the same gate and drain voltages.
* The high setting runs first, then high drops to 0 and the same steps rerun
* for the low setting, in which M1b is off.

.param vbat  = 3.0
.param vbias = 0.73

xstack rf_drain d3 d2 d1 g1 g2 g3 g4 rep_d rep_g 0 dnw2 dnw3 dnw4 high vdd g1b pa_stack

* core rail and setting
vvdd   vdd  0 {vdd}
vhigh  high 0 {vdd}

* battery through the choke's resistance
vbat   battery 0 {vbat}
rchoke battery rf_drain 1

* ladder taps at their 3.0 V share, through the ladder's resistance
vtap2  tap2 0 {0.49 * vbat}
vtap3  tap3 0 {0.7767 * vbat}
vtap4  tap4 0 {0.9967 * vbat}
rtap2  tap2 g2 200k
rtap3  tap3 g3 200k
rtap4  tap4 g4 200k

* one bias for M1 and the replica, each through its own feed resistor
vbias  bias 0 {vbias}
rfeed  bias g1    37k
rrep   bias rep_g 10k

* replica drain
vrep   rep_source 0 0.75
rrepd  rep_source rep_d 100

.control
* high setting
op
alter vrep dc = v(d1) - 100 * i(vrep)
op
alter vrep dc = v(d1) - 100 * i(vrep)
op
let m1_ma          = -1e3 * i(vbat)
let replica_ua     = -1e6 * i(vrep)
let current_ratio  = i(vbat) / i(vrep)
let drain_error_mv = 1e3 * (v(d1) - v(rep_d))
let vd1_v          = v(d1)
print m1_ma replica_ua current_ratio drain_error_mv vd1_v

* low setting
alter vhigh dc = 0
op
alter vrep dc = v(d1) - 100 * i(vrep)
op
alter vrep dc = v(d1) - 100 * i(vrep)
op
let m1_low_ma          = -1e3 * i(vbat)
let replica_low_ua     = -1e6 * i(vrep)
let current_ratio_low  = i(vbat) / i(vrep)
let drain_error_low_mv = 1e3 * (v(d1) - v(rep_d))
let g1b_low_mv         = 1e3 * v(g1b)
print m1_low_ma replica_low_ua current_ratio_low drain_error_low_mv g1b_low_mv
.endc
