==========================
kelstack design failures
==========================

Each note below records a failure met while the amplifier was built, with
its cause and the fix now in the sources. Notes 1 to 11 come from the first
transistor-level cut and notes 12 on from the second revision (floating deep
n-wells, active ladder string, drawn stack, ladder and DAC). Figures are from
``signoff sim`` runs at the corner named, on the schematic unless a note
says extracted.

1. Off-core shunt capacitor drew battery current
==================================================

The shunt capacitor of the L-match had its Q = 12 loss written as a parallel
resistance from rf_drain to ground. That resistance carried 1.9 mA at 3.0 V
and 2.3 mA at 3.6 V through the choke, in power-down too, which would have
broken both the quiescent-current and the power-down rows. The loss is now a
series resistance of 1/(Q w C) in the capacitor's branch, so it draws no DC.

2. Deep n-well junction stopped the simulator with M1 off
===========================================================

With M1 off (power-down), the kit's pw2dn diode across an upper device made
ngspice fail its operating point (gmin and source stepping both failed) and
stop the transient with a time step of 1e-20 s. The same happens with any
of the kit's junction diodes at a real area across a device whose source
node is held only by leakage. The cause is the model's series resistance,
which the junction area scales to below a milliohm. A plain diode, or the
kit's model without that resistance, converges at once. pa_wire_loads now
carries a copy of the kit's pw2dn model without rs (pa_pw2dn); every other
value, corner parameters included, is the kit's. The substrate junctions
(ps2dn) go to ground and keep the kit's own model.

Even so, 2 of 36 trim runs at ff_cold (sample 5) stopped at the power-down
release with a 1e-20 s step in the M2 junction, under trapezoidal
integration. Leaving out any one of several junction values (bv, mj, the
sidewall terms, the capacitance temperature terms) also cured that case, so
no single value is at fault. Every run now uses Gear integration
([spice] options in signoff/kelstack.toml), which passes both failing cases
with the kit's values.

3. Function bench crawled at a 1 ps step
==========================================

A transient written as ``.tran 1p`` takes 1 ps as its largest step, so the
bias settling before the carrier ran at 1 ps for microseconds, and the
fallback transient operating point never finished. The carrier is now a
PWL of 64 points a period repeated from t_carrier (benches/carrier.spice,
written by benches/carrier.tcl). Its corners are breakpoints, so the step
stays under 1/64 of a period while the carrier runs, and the deck asks for a
10 ns step before it.

4. Compression waveforms landed in the project root
=====================================================

The compression bench starts in the project root and ngspice writes wrdata
files into its working folder, so the first runs found no waveform in the
run folder. The bench now changes into $SIGNOFF_DIR before it starts
ngspice.

5. Compression never reached 3 dB at the slow corner
======================================================

Class-AB gain expansion moves the 3 dB point up: at ss_hot and 3.0 V the
gain at 0 dBm drive was still only 2.96 dB below its value at -24 dBm. The
eight drive levels now run from -24 to +3 dBm.

6. Mirror loop phase read a whole turn off
============================================

The two-injection loop gain of the replica loop gave an unwrapped phase of
+254 degrees at unity gain, a turn away from the true -106 degrees, because
the unwrapped phase jumps where the two injections nearly cancel. The bench
now reads the phase wrapped to +-180 degrees and prints its value at 1 kHz.

7. Reference source in power-down
===================================

An ideal 10 uA source into the iref pin, which the DAC leaves open in
power-down, has no limit on its voltage. The benches now model the
reference as a source whose current ends at the core rail, with 10 Mohm in
parallel.

8. Trim reading from a transient that stopped
==============================================

At ff_cold one trim run stopped its transient at the power-down release, and
ngspice's meas still printed an average, 0 mA, over the part that ran; the
instrument took it as a reading. A first guard that failed on any output
line holding "failed" also caught ngspice's gmin-stepping warnings, so its
own test passed or failed from run to run. The instrument now fails a
reading on a stopped transient or a failed measure, and on a measure whose
window is not the one asked for (tests/trim.test, ngspice-short-window).

9. Driver
=========

- With a pfet_01v8 inverter the driver starved at ss, 1.62 V and -40 C
  (0.29 mA, 0.29 V on g1 at -6 dBm), since Vtn + \|Vtp\| nears the rail. The
  pull-up is now pfet_01v8_lvt, which gives 0.94 mA and 0.40 V there.
- The power-down header at L = 0.15 leaked about 8 nA/um with its gate at
  vdd at ff and 85 C. At L = 0.25 and W = 320 it leaks 0.14 nA.
- The first loop-gain formula disagreed with a one-source reference loop.
  It was derived again from the voltage and current injection ratios and
  checked against a 1 GH / 1 F break (93.8 against 93.9 degrees at tt).

10. Trim DAC and mirror
=======================

- A pfet_01v8 output mirror needed 1.3 V of gate-source voltage and left
  the NMOS units 0.32 V at vdd = 1.62 V. The mirror is now pfet_01v8_lvt at
  L = 6, which also holds the ratio over the rail without an output cascode.
- An NMOS-only iref pass switch put the iref pin at 1.70 V, beyond the
  reference's compliance. It is now a transmission gate with a low-threshold
  pfet.
- Standard and low-threshold followers sat idac at 1.2 to 1.5 V and read Iq
  up to 8 % low. The follower is now a native nfet_03v3_nvt (L = 0.9, the
  longest that its model covers), with a pfet header because it conducts at
  zero gate voltage (6.5 uA in power-down without it).
- The first pass gate leaked 0.95 uA from iref at ff and 85 C; longer gates
  bring it to 10 nA.

11. Stack
=========

- Gate stoppers of a few hundred ohm in series with C2 to C4 broke the
  stacking: Pout fell by 6 dB and M1 took 0.83 V of swing against 0.22 V on
  M4. They are now 12.6 ohm.
- C4 as calculated at tt put M4 at 2.02 to 2.12 V at ff, -40 C, 3.6 V and
  saturation. C4 was lowered to 75 fF, which is one cause of the uneven
  swings at tt.

12. Figures read on an unsettled bias
=====================================

The first cut measured 40 cycles of carrier started from the DC point, while
the upper gates sat on about 400 kohm of ladder with C2 (2.47 pF) and the
mirror's 1.8 pF tap filter behind it, so their means were still moving by
100 to 300 mV for microseconds. With the keeper string alone and 300 cycles,
the compression bench still printed a gate offset of 276 mV at tt. The fix is
the active ladder string (about 20 kohm at tap2 and tap3 while pd is low),
the tap filter cut to 0.2 pF, g1's feed resistor cut from 37 to 15 kohm, and
carriers of 450 cycles whose remaining gate offset every run prints. At
ss_hot and 3.0 V, with the same stack and driver, pout_3db read 9.19 dBm on
the old 40-cycle run and 11.24 dBm settled.

13. Calculator values overstressed the stack at the fast cold corner
====================================================================

C2 to C4 from the calculator (896, 285 and 220 fF, from the gm fundamentals
with the floating deep n-wells) gave the most output at ss_hot (11.72 dBm
settled) but 2.30 V on a terminal pair of M4 at ff_cold, 3.6 V and
saturation, where gm is highest and the ladder hands M3 0.17 V more than its
share of the battery. Smaller C3 and C4 with C2 between 0.6 and 1.8 pF left
the worst pair between 1.98 and 2.04 V there. C2 at 2.47 pF with C3 at 132
fF and C4 at 102 fF moves swing from M3 and M4 onto M2 and gives 1.93 V, at
0.5 dB less output at ss_hot. The values and their inputs are typed in
pa_stack.

14. Gate stoppers failed Magic's full DRC
=========================================

The kit's generator draws a res_high_po body 0.16 um shorter than its L, and
Magic's full rules apply the 0.35 um width rule of P+ poly.1a to the length
too, so the 24 stopper units at L 0.5 each raised an error that KLayout's
deck passed. The stoppers are now L 0.51, 12.7 ohm instead of 12.6.

15. Slow hot gain lost to the drawn stack's node capacitance
============================================================

The estimated wiring held 30 fF on each of d1 to d3, while the extracted
stack carries 330 to 430 fF there, mostly coupling between the source and
drain stripes of each device. With the drawn stack, ladder and DAC the gain
at ss_hot fell from 12.4 to 11.1 dB (sparam bench, stack stage 5.8 dB). The
inverter and its power-down header are now twice as wide, which brings the
extracted gain at ss_hot to 13.6 dB for 2.0 mA more core current at tt under the
0 dBm drive (5.7 against 3.6 mA, function bench).

16. Deep n-well junctions counted twice on the extracted stack
==============================================================

Magic's extraction carries the wells of the drawn stack as plain
capacitors (66 to 89 fF from each deep n-well to the substrate, 49 to 68 fF
from each p-well to its deep n-well), and pa_wire_loads keeps the kit's
pw2dn and ps2dn diodes on the same nets with the drawn areas. The extracted
runs therefore count those junctions twice. Nothing in the sign-off can drop
the extracted well capacitors, so the extracted figures keep this extra
capacitance, which makes them pessimistic.

Measured later on the compression and sparam benches at tt and ss_hot, and
at ff_cold and 3.6 V, the double count was not a pessimism alone. It cost
0.7 to 1.2 dB of gain and 1.0 to 1.7 points of PAE, but it raised the least
Rollett K by about 2 and read the peak stress at saturation at ff_cold 38 mV
low (1.936 against 1.974 V), all on the extracted stack. The cause is two
models of each junction on the same nets, and of the two only the wire
loads' diodes can be changed by the project. The diodes now keep the kit's
DC current and breakdown without capacitance, so the extraction alone
counts each junction once. The figures are in the verification records,
section 4.


17. Trim runs stopped at the pd release on the all-schematic netlist
====================================================================

In the whole sign-off run with every cell a schematic (the comparison run of
the README), 2 of the 12 trim samples at tt (samples 1 and 3, at each of the
three battery voltages) stopped at the pd release, 104 ns into the
transient, with a time step of 1.25e-20 s in the pw2dn junction of a
floating deep n-well (dpw3, and dpw2 in a rerun). A 10 ohm resistor in
series with each pw2dn junction did not cure it. The run with the stack,
ladder and DAC extracted, which is the sign-off's, completed all 180 trim
runs. The cause is not found; the case stands on the pending list.

18. A Rapp curve alone missed the class-AB gain expansion
=========================================================

The stack is biased in deep class AB, so at tt its gain rises from 19.1 dB
at -24 dBm of drive to 22.5 dB at -14 dBm before it compresses. A Rapp
AM-AM curve with a fixed small-signal gain, fitted to the 16 runs of the
model bench, left 0.77 dB rms, drove its smoothness to the bound of 20 and
put the gain at -24 dBm 0.9 dB high. The model now moves its gain from the
quiescent value toward a large-signal value with the drive, ahead of the
Rapp term, and the fit leaves 0.069 dB rms.

19. Small-signal phase moved with the code and the battery
==========================================================

At -24 dBm the output phase at tt was 162.0 deg at code 0 and 173.5 deg at
code 15, against 169.1 deg at code 8, and the runs at 2.4 V sat about 3 deg
below those at 3.0 V. A single small-signal phase left 3.0 deg rms. The
model has a phase slope for the code and one for the battery, which bring
the fit to 1.8 deg rms.

20. The OFDM record's own sidelobes hid the regrowth
====================================================

With plain symbol edges the OFDM record had an adjacent-channel ratio of
-32 dB of its own at 1 MHz, and a test distortion moved it only to
-31.8 dB. A raised-cosine taper of 32 samples over the cyclic prefix brings
the record to -71 dB, and the same distortion then reads -43 dB. The input
EVM stays at 0.

21. A slow creep of g3 read as a drift at ss_cold and 2.4 V
===========================================================

The model bench's run at 3 dBm and 2.4 V at ss_cold ended its 450 cycles
with g3 still moving by a few tenths of a millivolt between the settling
windows, with almost equal steps. The settling estimate bounds such a ratio
at 0.99 and read 75.7 mV against the 20 mV of the row settled_model. A 2 us
run of the same deck showed g3 only 1.0 mV above its value at 450 cycles.
The runs at 2.4 and 3.6 V were then lengthened to 900 cycles, and the
estimate read 3.27 mV there. Note 25 gives the runs as they now stand.

22. The control block's pins sat at 0 through the operating point
=================================================================

d_cosim holds every output at 0 until Icarus first runs, which is after the
operating point. In a run of the interface alone, pd was low (amplifier
biased) and the trim pins read code 0 at the operating point, and pd rose
only 1.5 ns into the transient, so the function bench no longer powered up
from power-down. pd and trim[3], which reset to 1, now leave control_cosim
inverted, the other lines are inverted at the output bridge, and a kit
inverter (sky130_fd_sc_hd__inv_1) drives every pin. The operating point now
holds the reset state (pd high, code 8).

23. The trim register missed its reset at time 0 under d_cosim
==============================================================

d_cosim sets every input of the Icarus top level to 0 before the simulation
starts, so an rst_n held low from time 0 gives no falling edge, and the trim
register, which resets on that edge, stayed unknown until the first write.
d_cosim passes on changes only, so the pins hid the unknown. The function
bench now pulses rst_n low from 10 to 50 ns, and a run with no trim write
then reads code 8 from 10 ns.

24. Buffered pins made the function bench 60 % slower
======================================================

Kit buffers on the six lines (buf_2, with inv_2 where a line is inverted,
32 transistors in all) raised the ngspice analysis time of the function
bench at tt and 3.0 V from 72 to 117 s, because each small kit device costs
about as much to evaluate as a wide core device. Single inv_1 cells
(12 transistors) give 92 s, with the output power within 0.01 dB of the
buffered run.

25. A diode-loaded OTA had a dead state below 0.35 V of input
=======================================================

The equaliser's first OTA had its low-threshold PMOS pair loaded by
low-threshold NMOS diodes, whose drains sit at 0.37 to 0.51 V. With both
inputs below about 0.35 V the pair's drains are above its tail, no current
reaches the diodes and the output floats. The bias sweep at ff, 85 C and
2.4 V found that state as its operating point: rep_g at 1.25 V, M1 hard on,
d1 at 0.18 V, rep_d at ground and 45 mA from the battery. The pair now folds
into NMOS sinks at 0.1 to 0.2 V through cascodes, with its well on vdd, so it
still steers current with both inputs at ground. The bias sweep starts from
that dead state at every corner and reaches the biased state.

26. A 5-transistor OTA could not drive rep_g above its inputs
=============================================================

Before the diode-loaded version, a plain PMOS-input OTA with an NMOS mirror
load drove rep_g from the drain of its input pair. rep_g must sit at 0.45 to
0.85 V while the inputs run down to 0.44 V, so the pair's drain rose above
its source at low battery and the loop error reached 130 mV at tt, 85 C and
2.4 V. The output now comes from a separate branch (note 25).

27. A standard PMOS bias left no headroom on 1.62 V
===================================================

The OTA's first bias diode and tail were pfet_01v8 with L 2. At 2 uA that
device needs 1.15 V of Vsg at tt, which leaves under 0.3 V for the bias
resistor at ss, -40 C on a 1.62 V rail. Both are now pfet_01v8_lvt with W 4
and L 2 (Vsg 0.65 V at tt, 0.83 V at ss, -40 C). A hand-run deck without the
sign-off's start-up file also stopped on that device with a negative
saturation velocity, from the width binning of note 28.

28. Hand-run decks read the DAC 58 % high
=========================================

A deck copied out of a sign-off run folder and run by hand read the DAC's
code-8 current as 316 uA at tt instead of 201 uA. The sign-off writes a
start-up file with ngbehavior=hsa, under which the models are binned by the
width of one finger. Without it, ngspice bins the merged DAC units (68
fingers of 1 um as one device of 68 um) and the reference device (5 um)
into different width bins. Hand-run decks now use the same start-up file.
The sign-off's own runs were not affected.
=======
29. The 900-cycle model runs read the equaliser's g1 tail as 28.6 mV
=====================================================================

With the drain equaliser in place, the model bench at ss_cold and 3.0 V,
with the stack, ladder and DAC extracted, read 28.6 mV on g1 in its
900-cycle run at 3 dBm and 3.6 V, against the 20 mV of the row
settled_model. A 2 us run of the bench's 3 dBm deck at 3.0 V put g1 only
3.1 mV above its value at 900 cycles, where the estimate read 19.7 mV. Its
g1 tail fell with a time constant of about 650 cycles (270 ns), close to
the d1 low-pass of the equaliser at the slow corner, and windows 150 cycles
apart late in the run see nearly equal steps of it.

The same 2 us run put g1 5.0 mV above its value at 450 cycles, where the
estimate reads 0.3 mV on g1 and 3.0 mV on g2, and the output power at 450
cycles was 0.035 dB below the 2 us value. A 2 us run at -1 dBm and 3.6 V
gave 4.4 mV on g1 and 0.034 dB. The model bench now runs every point for
450 cycles and no longer runs 3 dBm at 2.4 V, and its largest estimate over
the five corners is 4.6 mV. At 450 cycles that estimate saw less of the g1
tail than was left. The 2 us comparison of the verification records
(section 3) was also made on the drain-equalised mirror and showed the same,
1.8 mV estimated at tt against 4.8 mV left. The estimate was replaced
(section 30).

30. A faster d1 filter left the g1 tail as slow as before
=========================================================

Under the carrier g1 still rose by about 5 mV after 450 cycles at every
corner, with a late time constant of 280 ns at tt and 300 to 360 ns at
ss_cold in the 2 us runs, longer than the 185 ns d1 filter or the 126 ns of
the equaliser's own crossing. A scratch copy with the filter split into two
50 ns sections gave the same tail at tt: after 455 cycles g1 sat 4.1 mV
below its value at 1480 cycles, against 3.7 mV with the single filter
(function bench with 1500 cycles, schematic mirror, stack, ladder and DAC
extracted). The tail belongs to
the equaliser's outer path: a rise of g1 raises M1's current, lowers d1
through M2's gate-source voltage and so lowers the OTA's target, which
raises g1 again. The loop gain of that path is below one but slows the
settling. The filter was kept, and the settled estimate now takes each
gate's slowest time constant as a bound (verification records, section 3).

31. The loop bench measured the replica's Miller loop
=====================================================

The equaliser's loop bench broke the loop between rep_g and rep_gate. The
2.5 pF Miller capacitor from rep_d to rep_g closes a local loop through the
replica across the same break, so the return ratio stayed near 20 dB from 3
to 100 MHz and crossed unity at 2.1 GHz, and the printed 95 deg was that
loop's margin. pa_mirror now brings the OTA's output devices out as
ota_out, tied to rep_g in kelstack_core, and the probe sits between them.
The equaliser's loop then crosses at 1.26 MHz with 86 deg at tt.

32. The 2 us post-processing ran out of memory
==============================================

Five 2 us function runs side by side each read their whole 520 MB record
into Tcl lists, about 6 GB each, and two of them were killed. The function
bench now writes its control pins to a table of their own, and its post
reads the analog table from 340 cycles before the end only, dropping
earlier rows as it reads. Ten 2 us runs were then processed five at a time.

33. A switch in M1b's gate path cost the slow corners their gain
================================================================

The first cut of the second power setting joined M1b's gate to g1 through a
transmission gate (nfet_01v8 and pfet_01v8, W 60 each) and held the
second half of the driver's input at vss through low-Vt switches (W 100)
and a shunt. At ss, 1.62 V the gate sat near g1's 0.7 V with little
overdrive on either device, so M1b took only part of the drive, and the
driver's switches hung their junctions on the inverter input. The sparam
bench with the stack, ladder and DAC extracted (``signoff sim
signoff/kelstack.toml sparam --samples 0``) read 9.81 dB at ss_hot, 9.82
dB at ss_cold and 14.94 dB at tt, against 15.08, 16.71 and 18.65 dB on the
build before the split, and the locked gain row is 12 dB. Each half of the
inverter now drives one gate half of M1 through its own 0.9 pF capacitor,
so g1b takes its RF with no switch in the path and the gate switch carries
only DC, and the second half's gates stay on the shared input, at the trip
point that Rf holds. The same bench then read 13.22 dB at ss_hot.

34. A shared inverter output loaded the live half in the low setting
====================================================================

With both coupling capacitors on one inverter output, the low setting holds
g1b at vss and so hangs C2b (0.9 pF, 72 ohm at 2.44 GHz) from the output of
the half that still runs. The compression bench at tt in the low setting
(extracted stack, 750 cycles) read a small-signal gain of 3.9 dB, a 3 dB
point of 9.58 dBm at +8.6 dBm of drive and a PAE of 4.3 %. The second half
now has an output of its own, inv_out_b, which carries C2b and floats with
that half in the low setting. The same run then read 10.60 dBm and 27.1 %.

35. The second half's open-loop output left g1 a slow tail
==========================================================

With the two outputs apart, only the first half sits in Rf's loop, and the
second half's output follows the shared input open loop. Under a strong
carrier its DC drifted, and the g1 estimate of the compression bench at tt,
3.0 V and +3 dBm rose to 32.2 mV in the high setting, against 8.9 mV on
the build before the split. Hand runs of that deck with a resistor between
the two outputs read 21.6 mV with 1 kohm, 13.4 mV with 200 ohm and 10.6 mV
with 50 ohm. A switch (MTN and MTP, low Vt) now ties the outputs in the high
setting only. The halves swing alike, so the tie carries little RF, and in
the low setting it is open. With W 20 the whole bench read 12.74 mV at tt
but 22.1 mV at ss_hot, 3.0 V, and 20.4 mV at 2.4 V (sign-off run of .ci/run
on commit 68fb1dd), where the lower gain puts the saturation run at a
stronger drive. W 80 read 21.1 and 17.0 mV there but took the slow hot gain
to 11.88 dB, under the locked 12 dB, because the tie's junctions load the
inverter. The driver keeps W 40 and a foot three times wider, which reads 18.4 mV at
ss_hot, 3.0 V and 16.8 mV at 2.4 V (compression bench) and 12.65 dB at
ss_hot (sparam bench), stack, ladder and DAC extracted. Going back to one shared output settled at ss_hot
(15.3 mV) but left the low setting without a 3 dB point there: its gain
at ss_hot stayed within 3 dB of its -1.1 dB at -18 dBm up to +9 dBm of
drive, so the compression bench failed.

36. The low setting's strongest drives read six times over at 450 cycles
========================================================================

The low setting reaches its 3 dB point only at +3 to +7 dBm of drive. There
the driver input and g1 take a fast tail under the carrier, which the
settled estimate, bound by the 400 ns time constant of the equaliser's
tail, reads several times over. On the first cut at tt (schematic) the
saturation run read 70.9 mV at 450 cycles, while the same deck run to 1350
cycles left 2.6 mV on the driver input and about 4 mV on g1 at cycle 450.
On the built design the compression bench at ss_hot in the low setting
read 47.1 mV at 450 cycles (tt 5.7 mV). The low setting's carrier runs 750
cycles, which costs about 20 CPU-minutes a sign-off, and the slow-tail bound
is kept.

37. The setting switches put the carrier on the high pin
========================================================

The switches that join g1b to g1 (MSN, MSP) and tie the driver's outputs
(MTN, MTP) are on in the high setting, with both ends of each channel
swinging together, and their gates hung straight on high and on the two
minimum inverters that make high_n. Through the gate capacitance the
carrier reached the macro's pin. A hand run of the tt, 3.0 V function deck
of the sign-off run of .ci/run on commit 409aaf4 (stack, ladder and DAC
extracted) read 1.12 to 2.28 V on the high pin on a 1.8 V rail at the
0 dBm rated drive, -0.94 to +0.53 V on the driver's high_n and -0.42 to
+0.19 V on the stack's. In the same sign-off, 3 of the 12 function samples
at ff_cold, 3.6 V stopped about 100 ns into the carrier with a time step
too small at the d_cosim bridge that drives the pin's inverter. Sample 4
rerun by hand stopped at the same 4.874 us.

Each of the four switch gates is now fed through its own res_high_po of
about 100 kohm, over 100 times its gate reactance at 2.44 GHz, so the gate
follows its channel and the inverters and the pin see a few uA. In the
stack the high line no longer runs beside the g1b straps, and the extracted
coupling from g1 and g1b to high fell from 4.4 fF to 0.03 fF. The function
bench now prints the largest excursion of any control pin under the carrier
and fails above 150 mV. With the gate feeds, the tt function bench
(signoff sim, 3.0 V, stack, ladder and DAC extracted) read 39.0 mV and
12.54 dBm, against 681 mV in the hand run above. Sample 4 at ff_cold,
3.6 V, rerun by hand on the new netlists, ran to its end and read 41.5 mV.
