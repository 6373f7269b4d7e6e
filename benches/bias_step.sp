kelstack bias step: reference current step under a saturated carrier
* ----------------------------------------------------------------------------
* bias_step.sp  gate biases after an iref step at saturation
* ----------------------------------------------------------------------------

.include ../spice/kelstack_core.spice
.include ../spice/pa_offcore.spice
.include drive_sources.spice

.param vbat          = 3.0
.param vdd           = 1.8
.param code          = 8
.param high          = 1
.param pd_start      = 0
.param t_enable      = 0
.param f0            = 2.44e9
.param drive_dbm     = 6
.param iref_step     = 0.2u
.param carrier_peak  = {sqrt(8*50*1e-3*pow(10, drive_dbm/10))}

* The carrier runs 6000 cycles before the step: at the slow hot corner on
* 2.4 V, rep_g and g1 still rise by 0.6 mV over cycles 1500 to 2000, a third
* of the step's own size.
.param cycles_before = 6000
.param cycles_after  = 3000
.param cycles_kept   = 600

* read back by bias_step_post.tcl
.csparam t_step    = {cycles_before / f0}
.csparam iref_step = {iref_step}
.csparam drive_dbm = {drive_dbm}

* amplifier and its load
xcore rf_in rf_drain vbat vdd 0 iref pd trim3 trim2 trim1 trim0 high kelstack_core
xoff  rf_drain vbat_board rf_out pa_offcore
rload rf_out 0 50

* carrier from a 50 ohm source
vrf rf_source 0 dc 0 sin(0 {carrier_peak} {f0} 0)
rrf rf_source rf_in 50

* reference step beside biref
istep vdd iref pulse(0 {iref_step} {cycles_before / f0} 1n 1n 1 2)

* Output on 16 points per cycle from cycles_kept before the step, so the
* 20-cycle window means span whole periods and the record stays small.
.option interp
.tran {1 / (16 * f0)} {(cycles_before + cycles_after) / f0} {(cycles_before - cycles_kept) / f0}
+ {1 / (100 * f0)}

.control
save v(xcore.rep_g) v(xcore.xloops.g1) v(xcore.xloops.xdriver.in)
+ v(xcore.xloops.xstack.gate2) v(xcore.xloops.xstack.gate3) v(xcore.xloops.xstack.gate4)
run
set wr_singlescale
set wr_vecnames
wrdata bias_step.txt v(xcore.rep_g) v(xcore.xloops.g1) v(xcore.xloops.xdriver.in)
+ v(xcore.xloops.xstack.gate2) v(xcore.xloops.xstack.gate3) v(xcore.xloops.xstack.gate4)
echo "t_step $&t_step" > bias_step_settings.txt
echo "iref_step $&iref_step" >> bias_step_settings.txt
echo "drive_dbm $&drive_dbm" >> bias_step_settings.txt
.endc
