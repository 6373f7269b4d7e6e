==============================
kelstack attempts on open rows
==============================

1. Purpose
==========

A row that stays missed is kept on the pending list with its best figure.
This record lists each attempt made on such a row, with what was changed and
the figure it gave. Sections 2 and 3 hold the first cut's attempts, on
figures read after 40 cycles of carrier, which the bias had not settled
under. Section 4 starts a new series for the second revision of the plan.
All figures are from ``signoff sim`` runs at the corner named, on the
schematic unless the row says extracted; none comes from the model.

2. Slow hot corner: output power, PAE and gain
===============================================

The rows concerned are pout_3db and pae_3db at ss_hot and 3.0 V,
pout_3db_low_battery at ss_hot and 2.4 V, function_corners at ss_hot, and
gain_small_signal at ss_hot and ss_cold.

The following table lists the attempts so far.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Change
     - Result at ss_hot
   * - 1
     - First cut: M1 to M4 W = 400 um, C2/C3/C4 = 1300/250/75 fF, ladder
       taps for eq. 3.6 at 3.0 V.
     - pout_3db 8.35 dBm, pae_3db 17.8 %, pout_3db_low_battery 5.62 dBm
       (from -24 to +3 dBm drive), gain 10.16 dB, function 8.36 dBm.
   * - 2
     - C2/C3/C4 = 2470/210/142 fF from the calculator with the measured
       gm, Cgs, Cgd and node capacitance; M4 W = 600 um; ladder taps moved.
       A search over C3 and C4 traded swing spread against PAE at ss_hot
       (calculator values: PAE 21 % at ss_hot, 76 % spread at tt).
     - pout_3db 8.54 dBm, pae_3db 18.5 %, pout_3db_low_battery 5.52 dBm,
       gain 10.15 dB, function 8.33 dBm. The best pout_3db seen in the
       search was about 9.3 dBm.
   * - 3
     - A 4.88 GHz series trap on rf_drain (4.26 nH, 0.25 pF, Q 12) with the
       shunt C of the L-match cut from 0.45 to 0.117 pF, to square the drain
       waveforms and raise the efficiency.
     - pout_3db 8.53 dBm, pae_3db 18.2 %, pout_3db_low_battery 5.45 dBm,
       function 8.26 dBm, gain 10.0 dB; the least Rollett K fell from 2.37
       to -1.80 (\|S22\| 1.002 near 1.1 GHz), so the trap was not fitted.

Analysis: at ss and 85 C the driver's small-signal gain to g1 is 5.2 dB
against 7.8 dB at tt, and M2's gm R_opt at compression is only 1.5, so the
stack reaches 3 dB compression with M1 in triode before the output reaches
9.5 dBm. At compression the drain swings of M2 to M4 lag M1's by about
60 degrees at ss_hot (40 degrees at tt), so part of each device's swing does
not add at the output. The driver's g1 swing is bounded by its output coupling
against the g1 capacitance, and that bound scales with vdd, which is 1.62 V
at ss_hot. The next attempts are a driver whose bound does not fall with vdd,
and a wider M2. The output is also close to a negative resistance near
1.1 GHz at ss_hot (\|S22\| 0.99 without the trap), which the next stack change
must keep in view.

3. Swing symmetry
=================

The report row swing_symmetry is a stretch row, but it measures the
technique, so its attempts are kept here too.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Change
     - Result at tt, 3.0 V, saturation
   * - 1
     - First cut, C_k from the calculator at tt with C2 raised and C4
       lowered for stress at ff, -40 C.
     - Spread 50.5 %; Vds 0.66/0.39/0.58/0.48 V; phases -179/140/141/159
       degrees.
   * - 2
     - C_k and M4 as in attempt 2 above.
     - Spread 31.3 %; Vds 0.60/0.43/0.56/0.58 V; phases -177/141/141/149
       degrees.

Analysis: M2's p-well to deep n-well junction spans d1 to d2, so d1 follows
d2 and M1 takes about 0.6 V against 0.43 V on M2 whatever C2 is. In a copy of
the deck without that junction the spread fell to 15.7 %. Tying M2's deep
n-well to the battery instead of its drain is safe for M2 alone (its source
peaks near vbat/2), and would turn that junction into capacitance to ground;
it is an architecture change and waits for review.

4. Second revision: corners on a settled bias
=============================================

The second revision floats each upper deep n-well through 20 kohm, adds the
active ladder string, and runs each carrier until the gate biases have
settled. The rows concerned are the same as in section 2. The following
table lists the attempts, with the carrier length of each.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Change
     - Result
   * - 1
     - Deep n-wells through 20 kohm, C2 to C4 from the calculator without
       the well junction (896, 285 and 220 fF), driver coupling 0.58 pF,
       keeper ladder, 40 cycles.
     - ss_hot, 3.0 V: pout_3db 8.65 dBm. ff_cold, 3.6 V: vpeak_sat
       2.15 V. Not settled.
   * - 2
     - Driver coupling 1.8 pF (30 x 30 um), C2 to C4 swept from 0.6 to
       2.47 pF, 102 to 285 fF and 102 to 220 fF, 40 cycles.
     - The best pair on both corners, C2 2.47 pF, C3 132 fF, C4 102 fF:
       pout_3db 9.19 dBm and gain 12.4 dB at ss_hot, vpeak_sat 1.94 V at
       ff_cold. Larger C3 (9 x 9 um) met pout_3db at ss_hot (9.68 dBm) but
       put 2.05 V on M3 at ff_cold. Not settled.
   * - 3
     - Active ladder string (N = 30), tap filter 0.2 pF, feed resistor
       15 kohm; 300 and then 450 cycles with the gate offset printed.
       C2 to C4 swept again on settled runs (calculator values; 600 to
       1800 fF with 130 to 285 fF and 120 to 150 fF; 2470/132/102 fF).
     - Calculator values: 11.72 dBm at ss_hot, but 2.30 V at ff_cold.
       C2 1.8 pF, C3 170 fF, C4 120 fF: 11.55 dBm, 1.98 V. 2470/132/102 fF:
       11.26 dBm, PAE 27.2 % at ss_hot and 1.93 V at ff_cold, kept; its
       gate offset at ss_hot was 34 mV after 300 cycles, so the carrier
       became 450 cycles. The
       settled figures meet pout_3db, pae_3db and pout_3db_low_battery on
       the schematic.
   * - 4
     - The stack, ladder and DAC drawn and extracted. The slow hot gain fell
       to 11.1 dB; the inverter and its header were made twice as wide.
     - sparam at ss_hot 13.6 dB extracted. The whole sign-off's figures are
       in the README.


5. Trimmed quiescent current at the fast hot corner
===================================================

Row iq_trimmed holds the battery current after a trim at 3.0 V and 25 C to
2.0 mA +-8 % at every corner, battery and sample. Once the bias settled before
the reading, 3 of 180 samples at ff_hot and 3.6 V read above 2.16 mA (worst
2.182 mA, whole sign-off run). The trim itself leaves up to +-2 % (half a
4 % step), so the drift from the trim point to ff_hot, 3.6 V must stay under
about 6 %, and it is 7 to 8 %. At the fast corner and 25 C, with the code
fixed at 6, the battery current reads 1.866, 1.930 and 1.992 mA at 2.4, 3.0
and 3.6 V (a scratch copy of the trim deck, read 5 to 6 us after the pd
release). The replica's drain follows M1's drain only to within +6 mV at
2.4 V and -65 mV at 3.6 V: the M2 replica that sets it runs at 0.08 V of
Vds at 3.6 V, since idac sits at 0.98 V, while M2 runs at 0.9 V, and at
L = 0.15 their thresholds differ by drain-induced barrier lowering. The
ladder strings add 0.5 % of the rise.

The following table lists the attempts, all in that scratch copy at the fast
corner and 25 C, code 6.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Change
     - Result (2.4 / 3.0 / 3.6 V)
   * - 1
     - The native follower as drawn (idac 0.98 to 1.01 V).
     - 1.866 / 1.930 / 1.992 mA, +3.2 % from 3.0 to 3.6 V.
   * - 2
     - A low-threshold follower (nfet_01v8_lvt, same size), which raises
       idac to 1.48 to 1.50 V.
     - 1.643 / 1.720 / 1.780 mA: the DAC runs out of headroom and the slope
       stays +3.5 %.
   * - 3
     - A standard-threshold follower, idac 1.61 to 1.63 V.
     - 1.226 / 1.318 / 1.394 mA, worse for the same reason.
   * - 4
     - The native follower with 9 or 12 kohm of res_high_po between its
       source and rep_g, which raises idac to 1.21 or 1.29 V and gives the
       M2 replica 0.26 to 0.33 V of Vds at 3.6 V.
     - 12 kohm: 1.805 / 1.868 / 1.919 mA, +2.7 %. The replica's drain still
       ends 27 mV below M1's at 3.6 V, and the drift to ff_hot stays above
       the 6 % that the trim step leaves.

Analysis: within the present mirror the M2 replica cannot reach M2's own Vds
(about vbat/4) from a DAC on the core rail, so the replica's drain error
grows with the battery. A fix needs the replica's drain biased from the
battery side, or a replica of M2 and M3 together, which is an architecture
change for the plan's next revision and its review. The row stays on the
pending list with its best figure.

6. Third revision: trimmed current with the drain equaliser
===========================================================

The plan's third revision replaces the M2 replica and the follower with one
loop: the DAC drives the replica's drain, and an OTA on the core rail holds
that drain at M1's drain, seen through a 200 ns low-pass filter, by driving
the replica's gate. The following table lists the result, from the runs
named, with the stack, ladder and DAC extracted and the driver and mirror
from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Change and run
     - Result
   * - 1
     - Drain equaliser as drawn in pa_mirror, one trim bench run at ff_hot
       with its 12 samples at 2.4, 3.0 and 3.6 V (``signoff sim
       signoff/kelstack.toml trim --corner ff_hot``), with the deep n-well
       junctions counted twice as before.
     - 1.976 to 2.070 mA over the 36 readings (was 1.895 to 2.182 mA over
       the row's 180). The range over the 12 samples is 1.976 to 2.064 mA
       at 2.4 V, 1.980 to 2.068 mA at 3.0 V and 1.983 to 2.070 mA at 3.6 V,
       so the battery moves it by about 0.4 %.
   * - 2
     - The same design in the whole sign-off run, with the junction
       capacitance counted once (section 4 of the verification records).
     - 1.935 to 2.069 mA over the row's 180 readings (whole sign-off run
       in .ci/run on a clean clone), with the search picking codes 5 to 9.

The row is met on the first attempt of this series, so no further attempt
was made. The quiescent |rep_d - d1| stays within 1.50 mV at every
corner, battery and temperature (row equaliser_error).

7. Fourth revision: stretch rows closed by the board trap
=========================================================

The stretch rows h2_3db (-30 dBc at every corner, 3.0 V) and
pae_3db_typical (30 % at tt) stood at -23.3 dBc (ss_hot) and 29.1 % on the
third revision. The 4.26 nH trap of the verification records (section 6)
was tried there and not fitted, because the settled-figure estimate read
123 mV at ss_cold. With the estimate bounded by each gate's slowest time
constant and checked against 2 us runs (verification records, section 3),
the trap is fitted, and the sign-off run reads -37.9 dBc at worst (ss_hot)
and 31.0 % at tt, extracted stack, ladder and DAC. Both rows have left the
pending list.

8. Second power setting: DC power at 3 dB compression
=====================================================

The project row pdc_3db_low holds the low setting's DC power at its 3 dB
compression point to 32 mW at tt and 3.0 V. The plan derived that limit
from the high setting's figures, on the premise that halving M1 halves the
largest fundamental current for the same g1 waveform and so puts the low
setting's 3 dB point about 6 dB lower, near 6 dBm. The compression bench
does not drive the low setting with the same g1 waveform. It raises the
drive until the gain has fallen 3 dB from its value at -18 dBm, and the low
setting's gain first rises by 3 to 4 dB as the rectified current of M1a and
the upper devices grows, so its 3 dB point lies at saturation, where the
output is set by the drain swing on the same load line, not by M1's width.
Below 32 mW the stack's mean current must stay under about 8 mA with 7 mW
on the core rail, which at the drain efficiency seen here means an output
near 6 dBm at the 3 dB point. The following table lists the attempts, each
from ``signoff sim signoff/kelstack.toml compression --corner tt --at
vbat=3.0 --at high=0 --samples 0``.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Change and run
     - Result at tt, 3.0 V
   * - 1
     - First cut: a transmission gate from g1 to g1b, the driver's halves on
       one output, every cell from its schematic (``--schematic``), 750
       cycles.
     - pdc_3db 44.4 mW at 11.41 dBm, PAE 26.1 %.
   * - 2
     - As 1, with a switched 0.7 pF MIM capacitor from g1 to vss in the low
       setting to cut the g1 swing, sweep from -14 to +13 dBm, 450 cycles.
     - 39.3 mW at 9.78 dBm, PAE 10.7 %. The gain at -14 dBm fell to 5.6 dB
       and still expanded, so the 3 dB point moved to +7.2 dBm of drive.
   * - 3
     - As 2 with 1.3 pF.
     - 35.2 mW at 8.24 dBm, PAE -4.4 %: the 3 dB point sits at +9.1 dBm of
       drive, above the output gained.
   * - 4
     - Built design: each half of the driver drives one gate half of M1
       through its own 0.9 pF capacitor, the outputs tied by a switch in
       the high setting only, stack, ladder and DAC extracted, 750 cycles.
     - 39.4 mW at 10.60 dBm, PAE 27.1 %. At 8.75 dBm (-8 dBm of drive) the
       low setting takes 33.5 mW, against about 41 mW for the high setting
       at the same output, interpolated from its sweep on the same build.

Attempts 2 and 3 lower the DC power only by moving the 3 dB point to drives
where the input power exceeds the output gained, and they break the PAE
stretch row, so neither was kept. The row stays on the pending list with
the built design's figure. A low setting that meets it needs its gain to
compress rather than expand, for instance a g1 swing limited in that setting
or a match of its own, and neither is in the plan.
