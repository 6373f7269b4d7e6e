* ----------------------------------------------------------------------------
* pa_wire_loads.spice  estimated wiring and deep n-well junction diodes
* ----------------------------------------------------------------------------
* Each upper device sits in its own p-well on its source, over a deep n-well
* tied to its drain through 20 kohm inside pa_stack. The well junctions stay
* here as the kit's pw2dn and ps2dn diodes with the drawn well areas, for
* their leakage and forward conduction. Wiring inside the drawn stack, ladder
* and DAC comes from their extraction, so only the wiring between the cells
* is estimated here. M1 sits in the substrate with its source, so it has no
* deep n-well.

* ----------------------------------------------------------------------------
* Junction models without capacitance
* ----------------------------------------------------------------------------
* Both diodes carry the kit's DC current and breakdown but no capacitance.
* Magic's extraction of pa_stack already holds both junctions of each well as
* linear capacitors, so with the kit's capacitance here they counted twice.
* Magic's single 120 aF/um2 is less than half of the kit's p-well junction
* at its bias, a small optimism sized in the verification records.
* A run of pa_stack from its schematic then has no well capacitance at all.

* p-well to deep n-well: the kit's pw2dn without its series resistance.
* Scaled by a real junction area that resistance falls below a milliohm, and
* across a device whose source is held only by leakage (M1 off in
* power-down) ngspice then finds no operating point.

.model pa_pw2dn d
+ level = 3     tlevc = 1      area = 1e12
+ cj    = 0                                      mj   = 0.33982  pb   = 0.58758
+ cjsw  = 0                                      mjsw = 0.23357  php = 0.5348
+ cta   = 0.0016157  ctp = 0.0008   tpb = 0.0025003  tphp = 0.001675
+ js    = 1.4693e-017  jsw = 7.41e-018  n = 1.0791
+ ik    = {2.08e-009/1e-12}  ikr = 0
+ bv    = {16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}  ibv = 0.00106
+ trs   = 0  eg = 1.17  xti = 3.0  tref = 30  tcv = 0  gap1 = 0.000473  gap2 = 1110

* deep n-well to substrate: the kit's ps2dn

.model pa_ps2dn d
+ level = 3     tlevc = 1      area = 1e12
+ cj    = 0     mj   = 0.49     pb   = 0.5348
+ cjsw  = 0     mjsw = 0.20024  php  = 0.5348
+ cta   = 0.0016157  ctp = 0.0008   tpb = 0.0025003  tphp = 0.001675
+ js    = 6.1049e-017  jsw = 8.1115e-016  n = 1.0791
+ rs    = {900*1e-12}  ik = {2.08e-009/1e-12}  ikr = 0
+ bv    = {16.95/(1+0.2*(sw_func_dnw_sub_cj-1))}  ibv = 0.00106
+ trs   = 0  eg = 1.17  xti = 1.0  tref = 30  tcv = 0  gap1 = 0.000473  gap2 = 1110

.subckt pa_wire_loads rf_drain d3 d2 d1 g1 g1b g2 g3 g4 drive dnw2 dnw3 dnw4 vss

* drawn well geometry, um2 and um: 160 fingers for M2 and M3, 240 for M4
.param well_area  = 363   well_perim  = 77
.param dnw_area   = 488   dnw_perim   = 89
.param well_area4 = 521   well_perim4 = 91
.param dnw_area4  = 667   dnw_perim4  = 103

* deep n-well junctions of M2, M3, M4
dpw2 d1  dnw2 pa_pw2dn area={well_area}  pj={well_perim}
dpw3 d2  dnw3 pa_pw2dn area={well_area}  pj={well_perim}
dpw4 d3  dnw4 pa_pw2dn area={well_area4} pj={well_perim4}
dsd2 vss dnw2 pa_ps2dn area={dnw_area}  pj={dnw_perim}
dsd3 vss dnw3 pa_ps2dn area={dnw_area}  pj={dnw_perim}
dsd4 vss dnw4 pa_ps2dn area={dnw_area4} pj={dnw_perim4}

* wiring between the cells, to ground; d1 also carries the equaliser's
* filter resistor, and g1b runs beside g1 from the driver to the stack
cw_drain rf_drain vss 30f
cw_d1    d1       vss 15f
cw_g1    g1       vss 30f
cw_g1b   g1b      vss 30f
cw_g2    g2       vss 10f
cw_g3    g3       vss 10f
cw_g4    g4       vss 10f
cw_drive drive    vss 20f
.ends pa_wire_loads
