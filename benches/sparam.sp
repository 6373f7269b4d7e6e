kelstack S-parameter bench: gain at 2.44 GHz and Rollett K from 0.1 to 10 GHz
* ----------------------------------------------------------------------------
* sparam.sp  small-signal two-port, 50 ohm at rf_in and after the match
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
vport1 rf_in  0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 1 2.44e9 2.44e9
let gain_db = db(s_2_1)
let s11_db = db(s_1_1)
print gain_db s11_db

* gain stage by stage, from the 1 V source behind port 1's 50 ohm
ac lin 1 2.44e9 2.44e9
let stage_input_db    = db(v(xcore.xloops.xdriver.in))
let stage_inverter_db = db(v(xcore.drive) / v(xcore.xloops.xdriver.in))
let stage_coupling_db = db(v(xcore.xloops.g1) / v(xcore.drive))
let stage_stack_db    = db(v(rf_drain) / v(xcore.xloops.g1))
let stage_match_db    = db(v(rf_out) / v(rf_drain))
let stage_total_db    = db(2 * v(rf_out))
print stage_input_db stage_inverter_db stage_coupling_db stage_stack_db stage_match_db stage_total_db

sp dec 40 1e8 1e10
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
let s12_re = real(s_1_2)
let s12_im = imag(s_1_2)
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
let s22_re = real(s_2_2)
let s22_im = imag(s_2_2)
set wr_singlescale
set wr_vecnames
wrdata sparam.txt s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im
.endc
