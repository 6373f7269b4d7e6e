kelstack driver loop bench: loop gain of the driver's feedback resistor
* ----------------------------------------------------------------------------
* driver_loop.sp  loop gain of the driver's Rf feedback
* ----------------------------------------------------------------------------
* The loop is broken between drive and fb by a Tian probe (a series voltage
* source and a shunt current source), so the DC point stays closed and both
* sides keep their own loading. The driver sees its real next stage, the
* biased stack with its output network.

.include ../spice/kelstack_core.spice
.include ../spice/pa_offcore.spice
.include drive_sources.spice

.param vbat     = 3.0
.param vdd      = 1.8
.param code     = 8
.param high     = 1
.param pd_start = 0
.param t_enable = 0
.param vac      = 1
.param iac      = 0

xbody  rf_in rf_drain vbat vdd 0 iref pd trim3 trim2 trim1 trim0 high drive fb rep_g rep_g rep_g
+ kelstack_loops
xoff   rf_drain vbat_board rf_out pa_offcore
rload  rf_out 0 50
rrf    rf_in  0 50

* probe
vprobe drive fb dc 0 ac {vac}
iprobe 0     fb dc 0 ac {iac}

.control

* voltage injection
ac dec 40 10k 20g
let vfwd = v(fb)

* current injection
alterparam vac = 0
alterparam iac = 1
reset
ac dec 40 10k 20g
let icur = i(vprobe)

* loop gain, positive for negative feedback
let tv    = -(ac1.vfwd + 1)/ac1.vfwd
let ti    = -icur/(icur + 1)
let loop  = (tv*ti - 1)/(tv + ti + 2)
let lmag  = mag(loop)
let lph   = cph(loop)*180/pi
let npt   = length(lmag)

* A crossing exists only if the gain starts above one and ends below it.
if lmag[0] <= 1
  echo "error: loop gain below one at the lowest frequency"
  quit 1
end
if lmag[npt-1] >= 1
  echo "error: loop gain above one at the highest frequency"
  quit 1
end

* unity-gain crossing
let unity_hz = -1
meas ac unity_hz when lmag=1 fall=1
if unity_hz <= 0
  echo "error: unity-gain crossing not found"
  quit 1
end
let phase_at_unity = -999
meas ac phase_at_unity find lph at=$&unity_hz
if phase_at_unity < -720
  echo "error: phase at the crossing not found"
  quit 1
end

* figures
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_mhz   = unity_hz/1e6
let dc_loop_gain_db  = db(lmag[0])
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "dc_loop_gain_db = $&dc_loop_gain_db"
quit 0
.endc
