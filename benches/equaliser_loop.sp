kelstack equaliser loop bench: loop gain of the replica's drain equaliser
* ----------------------------------------------------------------------------
* equaliser_loop.sp  loop gain of the drain equaliser
* ----------------------------------------------------------------------------
* Two two-injection probes sit in the biased core. The equaliser's probe
* breaks the loop between the OTA's output devices (ota_out) and the node
* that carries the Miller capacitor, the replica's gate and the g1 feed, so
* the replica's local Miller loop stays closed and the return ratio is the
* equaliser's own. The Miller probe breaks the loop between that node and the
* replica's gate, where both loops pass, and above a few MHz reads the Miller
* loop alone. Each probe is a short and an open while the other one is driven.
*
* The phase is read wrapped to +-180 degrees, because unwrapped it can jump
* a whole turn where the two injections nearly cancel. A loop of the wrong
* sign then reads near 180 degrees at 1 Hz, and phase_1hz_deg shows it.

.include ../spice/kelstack_core.spice
.include ../spice/pa_offcore.spice
.include drive_sources.spice

.param vbat     = 3.0
.param vdd      = 1.8
.param code     = 8
.param high     = 1
.param pd_start = 0
.param t_enable = 0
.param veq      = 1
.param ieq      = 0
.param vmil     = 0
.param imil     = 0

xbody  rf_in rf_drain vbat vdd 0 iref pd trim3 trim2 trim1 trim0 high drive drive ota_out rep_g rep_gate
+ kelstack_loops
xoff   rf_drain vbat_board rf_out pa_offcore
rload  rf_out 0 50
rrf    rf_in  0 50

* equaliser probe, + toward the compensated node
veq    rep_g    ota_out  dc 0 ac {veq}
ieq    0        rep_g    dc 0 ac {ieq}

* Miller probe, + toward the replica's gate
vmil   rep_gate rep_g    dc 0 ac {vmil}
imil   0        rep_gate dc 0 ac {imil}

.control

* equaliser loop
ac dec 40 1 10g
let tv = -v(ota_out) / v(rep_g)
alterparam veq = 0
alterparam ieq = 1
reset
ac dec 40 1 10g
let iv = i(veq)
let ti = iv / (1 - iv)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain = db(loop)
let phase = 180 / pi * cph(loop)

let gain_1hz_db   = gain[0]
let phase_1hz_deg = phase[0]
echo "gain_1hz_db = $&gain_1hz_db"
echo "phase_1hz_deg = $&phase_1hz_deg"
* A latched loop has no crossing, and its margin stays unprinted and unmet
if gain[0] < 0
  echo "equaliser loop gain below one at 1 Hz, no crossing to measure"
  quit 0
end
let unity_hz = -1
meas ac unity_hz when gain=0 fall=1
if unity_hz <= 0
  echo "error: equaliser loop has no unity-gain crossing"
  quit 1
end
let phase_unity = -999
meas ac phase_unity find phase at=$&unity_hz
if phase_unity < -720
  echo "error: phase at the equaliser crossing not found"
  quit 1
end
let unity_mhz        = unity_hz / 1e6
let phase_margin_deg = 180 + phase_unity
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
set wr_singlescale
set wr_vecnames
wrdata equaliser_bode.txt gain phase

* Miller loop, last crossing
alterparam ieq = 0
alterparam vmil = 1
reset
ac dec 40 1 10g
let mtv = -v(rep_g) / v(rep_gate)
alterparam vmil = 0
alterparam imil = 1
reset
ac dec 40 1 10g
let miv = i(vmil)
let mti = miv / (1 - miv)
let mloop = (ac3.mtv * mti - 1) / (ac3.mtv + mti + 2)
let mgain = db(mloop)
let mphase = 180 / pi * cph(mloop)
let miller_unity_hz = -1
meas ac miller_unity_hz when mgain=0 fall=last
if miller_unity_hz <= 0
  echo "error: Miller loop has no unity-gain crossing"
  quit 1
end
let miller_phase_unity = -999
meas ac miller_phase_unity find mphase at=$&miller_unity_hz
if miller_phase_unity < -720
  echo "error: phase at the Miller crossing not found"
  quit 1
end
let miller_unity_mhz        = miller_unity_hz / 1e6
let miller_phase_margin_deg = 180 + miller_phase_unity
echo "miller_unity_mhz = $&miller_unity_mhz"
echo "miller_phase_margin_deg = $&miller_phase_margin_deg"

wrdata miller_bode.txt mgain mphase
quit 0
.endc
