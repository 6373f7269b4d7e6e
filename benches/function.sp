kelstack function bench: power-up from power-down, a setting change, then the rated drive
* ----------------------------------------------------------------------------
* function.sp  whole amplifier from power-down to the 0 dBm rated drive
* ----------------------------------------------------------------------------
* The control block sequences the power-up from its reset in the low setting
* and, once ready, the radio asks for the high setting while enabled. The
* carrier stays at zero until ready rises again, as the radio does, and then
* runs until the gate biases have settled under it. Its PWL corners hold the
* time step short only while it runs. The pd, trim and high lines of
* drive_sources are left open.

.include ../spice/kelstack_core.spice
.include ../spice/pa_offcore.spice
.include drive_sources.spice
.include control_sources.spice
.include carrier.spice

.param vbat       = 3.0
.param vdd        = 1.8
.param f0         = 2.44e9
.param drive_dbm  = 0
.param code       = 8
.param code_low   = 8
.param high       = 1
.param mode_start = 0
.param pd_start   = {vdd}
.param f_clk      = 32e6
.param t_reset    = 50n
.param t_write    = 150n
.param t_clock    = 300n
.param t_enable   = 400n
.param cycles     = 450

* ready is due 65 to 66 clock periods after en (two synchroniser stages and
* the 64-period settle count) and 67 after a change of mode (three stages to
* high, then the count), so mode changes and the carrier start later
.param t_mode     = {t_enable + 70 / f_clk}
.param t_carrier  = {t_mode + 70 / f_clk}
.param carrier_peak = {sqrt(8*50*1e-3*pow(10, drive_dbm/10))}

* read back by function_post.tcl
.csparam code       = {code}
.csparam code_low   = {code_low}
.csparam t_mode     = {t_mode}
.csparam t_carrier  = {t_carrier}
.csparam t_stop     = {t_carrier + cycles/f0}

* amplifier and its load
xcore rf_in rf_drain vbat vdd 0 iref pd_ctrl trim3_ctrl trim2_ctrl trim1_ctrl trim0_ctrl high_ctrl
+ kelstack_core
xoff  rf_drain vbat_board rf_out pa_offcore
rload rf_out 0 50

* carrier from a 50 ohm source
rrf rf_source rf_in 50

.tran 10n {t_carrier + cycles/f0}

.control
save v(rf_out) v(rf_drain) v(xcore.xloops.d3) v(xcore.xloops.d2) v(xcore.xloops.d1)
+ v(xcore.xloops.xstack.gate4) v(xcore.xloops.xstack.gate3) v(xcore.xloops.xstack.gate2) v(xcore.xloops.g1)
+ v(xcore.xloops.xdriver.in) i(vbat) i(vboard) i(vcore)
+ v(pd_ctrl) v(ready_ctrl) v(high_ctrl) v(trim3_ctrl) v(trim2_ctrl) v(trim1_ctrl) v(trim0_ctrl)
run
set wr_singlescale
set wr_vecnames
wrdata function.txt v(rf_out) v(rf_drain) v(xcore.xloops.d3) v(xcore.xloops.d2) v(xcore.xloops.d1) v(xcore.xloops.xstack.gate4) v(xcore.xloops.xstack.gate3) v(xcore.xloops.xstack.gate2) v(xcore.xloops.g1) v(xcore.xloops.xdriver.in) i(vbat) i(vboard) i(vcore)
wrdata function_control.txt v(pd_ctrl) v(ready_ctrl) v(high_ctrl) v(trim3_ctrl) v(trim2_ctrl) v(trim1_ctrl) v(trim0_ctrl)
echo "code $&code" > function_settings.txt
echo "code_low $&code_low" >> function_settings.txt
echo "t_mode $&t_mode" >> function_settings.txt
echo "t_carrier $&t_carrier" >> function_settings.txt
echo "t_stop $&t_stop" >> function_settings.txt
.endc
