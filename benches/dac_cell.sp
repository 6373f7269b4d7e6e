pa_trim_dac bench: output current at every trim code
* ----------------------------------------------------------------------------
* dac_cell.sp  trim DAC output current and code step
* ----------------------------------------------------------------------------
* The output sinks into 1.1 V through 100 ohm, near where the mirror's
* replica holds idac.

.param vdd    = 1.8
.param t_code = 1u
.param t_rise = 1n

xdac iref idac trim3 trim2 trim1 trim0 pd vdd 0 pa_trim_dac

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

* core rail
vcore  core_rail 0         {vdd}
rcore  core_rail vdd       0.1

* 10 uA reference with its compliance ending at the core rail
biref  vdd       iref      i = 10u * (1 - exp(-(v(vdd) - v(iref)) / 0.05))
riref  vdd       iref      10meg

* power-down released at 1 us
vpd    pd_source 0         pwl(0 {vdd} {t_code} {vdd} {t_code + t_rise} 0)
rpd    pd_source pd        1k

* code = (time - 1 us) / t_code, one binary counter bit per source
vtrim0 trim0_source 0 pulse(0 {vdd} {2 * t_code}  {t_rise} {t_rise} {t_code - t_rise}     {2 * t_code})
vtrim1 trim1_source 0 pulse(0 {vdd} {3 * t_code}  {t_rise} {t_rise} {2 * t_code - t_rise} {4 * t_code})
vtrim2 trim2_source 0 pulse(0 {vdd} {5 * t_code}  {t_rise} {t_rise} {4 * t_code - t_rise} {8 * t_code})
vtrim3 trim3_source 0 pulse(0 {vdd} {9 * t_code}  {t_rise} {t_rise} {8 * t_code - t_rise} {16 * t_code})
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k

* load: the replica's input sits near 1.1 V
vload  load      0         1.1
rload  idac      load      100

.tran 2n 17u

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------

* Each code's current is the mean of the last 300 ns of its 1 us step
* (t_code), and each step between adjacent codes is a share of the code-8
* current.

.control
save i(vload)
run
let current = vector(16)
let code = 0
while code < 16
  let window_end = (code + 2) * 1u - 10n
  let window_start = window_end - 300n
  meas tran code_current avg i(vload) from=$&window_start to=$&window_end
  let current[code] = code_current
  let code = code + 1
end
let idac_code0_ua = 1e6 * current[0]
let idac_code8_ua = 1e6 * current[8]
let idac_code15_ua = 1e6 * current[15]
let steps = 100 * (current[1,15] - current[0,14]) / current[8]
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let step_worst_pct = step_max_pct
if 4 - step_min_pct > step_max_pct - 4
  let step_worst_pct = step_min_pct
end
print idac_code0_ua idac_code8_ua idac_code15_ua
print step_min_pct step_max_pct step_worst_pct
.endc

.end
