* ----------------------------------------------------------------------------
* trim_ngspice_stub.spice  known-answer deck for the ngspice back-end
* ----------------------------------------------------------------------------
* Battery current is (1.43 mA + 80 uA x code) with high at vdd and
* (0.61 mA + 40 uA x code) with high at 0, times vbat / 3 x
* (1 + 0.001 (T - 25)), and zero while pd is high. Logic inputs count at vdd / 2.

vdd    vdd   0   1.8
vbat   vbat  0   3.0
vt3    t3    0   0
vt2    t2    0   0
vt1    t1    0   0
vt0    t0    0   0
vhigh  high  0   1.8
vpd    pd    0   pulse(1.8 0 100n 10n 10n 1 2)
vsense vbat  load 0
bload  load  0   i = '((v(high) > v(vdd)/2) * (1.43m + 80u * ((v(t3) > v(vdd)/2) * 8 + (v(t2) > v(vdd)/2) * 4 + (v(t1) > v(vdd)/2) * 2 + (v(t0) > v(vdd)/2))) + (v(high) < v(vdd)/2) * (0.61m + 40u * ((v(t3) > v(vdd)/2) * 8 + (v(t2) > v(vdd)/2) * 4 + (v(t1) > v(vdd)/2) * 2 + (v(t0) > v(vdd)/2)))) * v(vbat) / 3 * (1 + 0.001 * (temper - 25)) * (v(pd) < v(vdd)/2)'
rload  load  0   1G
.end
