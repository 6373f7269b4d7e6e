* ----------------------------------------------------------------------------
* pa_wire_loads.spice  estimated wiring and deep n-well junctions
* ----------------------------------------------------------------------------
* Each upper device sits in its own p-well on its source, over a deep n-well
* tied to its drain through 20 kohm inside pa_stack. At RF the deep n-well
* floats, so pw2dn (source to dnw) and ps2dn (dnw to substrate) sit in series
* from the source to ground. The junctions stay here with the drawn well
* areas. Wiring inside the drawn stack, ladder and DAC comes from their
* extraction, so only the wiring between the cells is estimated here.
* M1 sits in the substrate with its source, so it has no deep n-well.

* ----------------------------------------------------------------------------
* p-well to deep n-well junction
* ----------------------------------------------------------------------------
* The kit's pw2dn model without its series resistance. Scaled by a real
* junction area that resistance falls below a milliohm, and across a device
* whose source is held only by leakage (M1 off in power-down) ngspice then
* finds no operating point. Every other value is the kit's, corner
* parameters included.

.model pa_pw2dn d
+ level = 3     tlevc = 1      area = 1e12
+ cj    = {sw_pw_dnw_cj*1e-12}                    mj   = 0.33982  pb   = 0.58758
+ cjsw  = {3.743e-010*1e-6*sw_func_pw_dnw_cj}      mjsw = 0.23357  php = 0.5348
+ cta   = 0.0016157  ctp = 0.0008   tpb = 0.0025003  tphp = 0.001675
+ js    = 1.4693e-017  jsw = 7.41e-018  n = 1.0791
+ ik    = {2.08e-009/1e-12}  ikr = 0
+ bv    = {16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}  ibv = 0.00106
+ trs   = 0  eg = 1.17  xti = 3.0  tref = 30  tcv = 0  gap1 = 0.000473  gap2 = 1110

.subckt pa_wire_loads rf_drain d3 d2 d1 g1 g2 g3 g4 drive dnw2 dnw3 dnw4 vss

* drawn well geometry, um2 and um: 160 fingers for M2 and M3, 240 for M4
.param well_area  = 363   well_perim  = 77
.param dnw_area   = 488   dnw_perim   = 89
.param well_area4 = 521   well_perim4 = 91
.param dnw_area4  = 667   dnw_perim4  = 103

* deep n-well junctions of M2, M3, M4
dpw2 d1  dnw2 pa_pw2dn area={well_area}  pj={well_perim}
dpw3 d2  dnw3 pa_pw2dn area={well_area}  pj={well_perim}
dpw4 d3  dnw4 pa_pw2dn area={well_area4} pj={well_perim4}
xsd2 vss dnw2 sky130_fd_pr__model__parasitic__diode_ps2dn area={dnw_area}  perim={dnw_perim}
xsd3 vss dnw3 sky130_fd_pr__model__parasitic__diode_ps2dn area={dnw_area}  perim={dnw_perim}
xsd4 vss dnw4 sky130_fd_pr__model__parasitic__diode_ps2dn area={dnw_area4} perim={dnw_perim4}

* wiring between the cells, to ground; d1 also carries the equaliser's
* filter resistor
cw_drain rf_drain vss 30f
cw_d1    d1       vss 15f
cw_g1    g1       vss 30f
cw_g2    g2       vss 10f
cw_g3    g3       vss 10f
cw_g4    g4       vss 10f
cw_drive drive    vss 20f
.ends pa_wire_loads
