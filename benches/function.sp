kelstack function bench: power-up from power-down, then the rated drive
* ----------------------------------------------------------------------------
* function.sp  whole amplifier from power-down to the 0 dBm rated drive
* ----------------------------------------------------------------------------
* The carrier stays at zero until the bias has settled, as the radio does,
* then runs until the gate biases have settled under it. Its PWL corners
* hold the time step short only while it runs.

.include ../spice/kelstack_core.spice
.include ../spice/pa_offcore.spice
.include drive_sources.spice
.include carrier.spice

.param vbat      = 3.0
.param vdd       = 1.8
.param f0        = 2.44e9
.param drive_dbm = 0
.param code      = 8
.param pd_start  = {vdd}
.param t_enable  = 100n
.param t_carrier = 2u
.param cycles    = 450
.param carrier_peak = {sqrt(8*50*1e-3*pow(10, drive_dbm/10))}

* amplifier and its load
xcore rf_in rf_drain vbat vdd 0 iref pd trim3 trim2 trim1 trim0 kelstack_core
xoff  rf_drain vbat_board rf_out pa_offcore
rload rf_out 0 50

* carrier from a 50 ohm source
rrf rf_source rf_in 50

.tran 10n {t_carrier + cycles/f0}

.control
save v(rf_out) v(rf_drain) v(xcore.xloops.d3) v(xcore.xloops.d2) v(xcore.xloops.d1)
+ v(xcore.xloops.xstack.gate4) v(xcore.xloops.xstack.gate3) v(xcore.xloops.xstack.gate2) v(xcore.xloops.g1)
+ v(xcore.xloops.xdriver.in) i(vbat) i(vboard) i(vcore)
run
set wr_singlescale
set wr_vecnames
wrdata function.txt v(rf_out) v(rf_drain) v(xcore.xloops.d3) v(xcore.xloops.d2) v(xcore.xloops.d1) v(xcore.xloops.xstack.gate4) v(xcore.xloops.xstack.gate3) v(xcore.xloops.xstack.gate2) v(xcore.xloops.g1) v(xcore.xloops.xdriver.in) i(vbat) i(vboard) i(vcore)
.endc
