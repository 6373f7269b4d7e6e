* ----------------------------------------------------------------------------
* trim_ngspice_no_setting.spice  stub deck without the vhigh source
* ----------------------------------------------------------------------------
* Battery current is 1.43 mA + 80 uA x code while pd is low.

vdd    vdd   0   1.8
vbat   vbat  0   3.0
vt3    t3    0   0
vt2    t2    0   0
vt1    t1    0   0
vt0    t0    0   0
vpd    pd    0   pulse(1.8 0 100n 10n 10n 1 2)
vsense vbat  load 0
bload  load  0   i = '(1.43m + 80u * ((v(t3) > v(vdd)/2) * 8 + (v(t2) > v(vdd)/2) * 4 + (v(t1) > v(vdd)/2) * 2 + (v(t0) > v(vdd)/2))) * (v(pd) < v(vdd)/2)'
rload  load  0   1G
.end
