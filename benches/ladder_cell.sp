pa_ladder cell bench: tap settling after pd release, power-down taps and current
* ----------------------------------------------------------------------------
* ladder_cell.sp  pa_ladder alone, from power-down to active and back
* ----------------------------------------------------------------------------
* The taps are loaded as in the stack. Each C_k is the kit's MIM at the
* stack's size, and each gate is a capacitor equal to the Cgg of its device
* at the quiescent point (0.47 pF at W 400, 0.71 pF at W 600), since a
* gate held at a fixed source voltage would need an ideal source instead.

.param vbat      = 3.0
.param vdd       = 1.8
.param t_release = 0.5u
.param t_entry   = 2.5u

* supplies
vbattery battery   0    {vbat}
rbattery battery   vbat 0.1
vcore    core_rail 0    {vdd}
rcore    core_rail vdd  0.1

* power-down, released at t_release and asserted again at t_entry
vpd pd_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 1n} 0
+                   {t_entry} 0 {t_entry + 1n} {vdd})
rpd pd_source pd 1k

xdut vbat tap2 tap3 tap4 pd vdd 0 pa_ladder

* stack gate loads
xc2   tap2 0 sky130_fd_pr__cap_mim_m3_1 w=35   l=35   mf=1
xc3   tap3 0 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1 mf=1
xc4   tap4 0 sky130_fd_pr__cap_mim_m3_1 w=8.3  l=8.3  mf=1
cgate2 tap2 0 0.47p
cgate3 tap3 0 0.47p
cgate4 tap4 0 0.71p

.tran 1n 4u

.control
save v(tap2) v(tap3) v(tap4) v(pd) v(vdd) i(vbattery)
+ v(xdut.foot) v(xdut.active_foot) v(xdut.pd_slow) v(xdut.enable)
run

* power-down state before the release
meas tran tap2_powerdown_v avg v(tap2)      from=0.3u to=0.5u
meas tran tap3_powerdown_v avg v(tap3)      from=0.3u to=0.5u
meas tran tap4_powerdown_v avg v(tap4)      from=0.3u to=0.5u
meas tran battery_powerdown avg i(vbattery) from=0.3u to=0.5u
let ibat_powerdown_ua = -1e6 * battery_powerdown

* active state
meas tran tap2_active_v avg v(tap2)         from=2.3u to=2.5u
meas tran tap3_active_v avg v(tap3)         from=2.3u to=2.5u
meas tran tap4_active_v avg v(tap4)         from=2.3u to=2.5u
meas tran battery_active avg i(vbattery)    from=2.3u to=2.5u
let ibat_active_ua = -1e6 * battery_active

* settling into 5 % of the active value
let error2 = abs(v(tap2) / tap2_active_v - 1)
let error3 = abs(v(tap3) / tap3_active_v - 1)
meas tran entered2 when error2=0.05 cross=last from=0.5u to=2.5u
meas tran entered3 when error3=0.05 cross=last from=0.5u to=2.5u
let settle_tap2_us = 1e6 * (entered2 - 0.5e-6)
let settle_tap3_us = 1e6 * (entered3 - 0.5e-6)

* worst terminal pair of the 1.8 V devices over the whole run
let peaks = vector(10)
let peaks[0] = vecmax(abs(v(xdut.foot)))
let peaks[1] = vecmax(abs(v(xdut.active_foot)))
let peaks[2] = vecmax(abs(v(pd)))
let peaks[3] = vecmax(abs(v(xdut.foot) - v(pd)))
let peaks[4] = vecmax(abs(v(xdut.pd_slow)))
let peaks[5] = vecmax(abs(v(xdut.enable)))
let peaks[6] = vecmax(abs(v(xdut.pd_slow) - v(xdut.enable)))
let peaks[7] = vecmax(abs(v(vdd) - v(xdut.pd_slow)))
let peaks[8] = vecmax(abs(v(vdd) - v(xdut.enable)))
let peaks[9] = vecmax(abs(v(vdd)))
let vpeak_core_v = vecmax(peaks)

print ibat_powerdown_ua ibat_active_ua settle_tap2_us settle_tap3_us vpeak_core_v
.endc

.end
