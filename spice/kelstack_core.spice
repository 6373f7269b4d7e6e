* ----------------------------------------------------------------------------
* kelstack_core.spice  the drawn core: driver, stack, ladder, mirror, DAC
* ----------------------------------------------------------------------------
* The leaves come from their xschem netlists or their extracted layouts,
* which the sign-off tool adds to every run. The deep n-well junctions, which
* the extraction does not give as diodes, and the wiring between the cells
* sit in pa_wire_loads.

.include pa_wire_loads.spice

* ----------------------------------------------------------------------------
* Core with its two loops open
* ----------------------------------------------------------------------------
* kelstack_loops brings out both ends of the driver's feedback (drive, fb) and
* three nets of the drain equaliser, so the loop benches can insert their
* probes: ota_out (the OTA's output devices), rep_g (the node that carries the
* Miller capacitor to rep_d) and rep_gate (the replica's gate and the g1
* feed). kelstack_core ties the three together and closes both loops. high
* selects the power setting (at vdd the whole stack bottom and driver, at vss
* their first halves), and vdriver reads the driver's core-rail current.

.subckt kelstack_loops rf_in rf_drain vbat vdd vss iref pd trim3 trim2 trim1 trim0 high
+ drive fb ota_out rep_g rep_gate

* signal path
xdriver rf_in g1 drive fb driver_vdd vss pd high g1b         pa_driver
xstack  rf_drain d3 d2 d1 g1 g2 g3 g4 rep_d rep_gate vss dnw2 dnw3 dnw4 high vdd g1b
+       pa_stack
vdriver vdd driver_vdd 0

* bias
xladder vbat g2 g3 g4 pd vdd vss                              pa_ladder
xdac    iref rep_d trim3 trim2 trim1 trim0 pd vdd vss         pa_trim_dac
xmirror rep_d d1 ota_out rep_g rep_gate g1 pd vdd vss         pa_mirror

* estimated wiring and junctions
xloads  rf_drain d3 d2 d1 g1 g1b g2 g3 g4 drive dnw2 dnw3 dnw4 vss pa_wire_loads
.ends kelstack_loops

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------

.subckt kelstack_core rf_in rf_drain vbat vdd vss iref pd trim3 trim2 trim1 trim0 high
xloops rf_in rf_drain vbat vdd vss iref pd trim3 trim2 trim1 trim0 high drive drive rep_g rep_g
+ rep_g kelstack_loops
.ends kelstack_core
