==============================
kelstack attempts on open rows
==============================

1. Purpose
==========

A row that stays missed is kept on the pending list with its best figure.
This record lists each attempt made on such a row, with what was changed and
the figure it gave. All figures are from schematic simulations through
``signoff sim`` at the corner named; none comes from the model or a layout.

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
       to -1.80 (|S22| 1.002 near 1.1 GHz), so the trap was not fitted.

Analysis: at ss and 85 C the driver's small-signal gain to g1 is 5.2 dB
against 7.8 dB at tt, and M2's gm R_opt at compression is only 1.5, so the
stack reaches 3 dB compression with M1 in triode before the output reaches
9.5 dBm. At compression the drain swings of M2 to M4 lag M1's by about
60 degrees at ss_hot (40 degrees at tt), so part of each device's swing does
not add at the output. The driver's g1 swing is bounded by its output coupling
against the g1 capacitance, and that bound scales with vdd, which is 1.62 V
at ss_hot. The next attempts are a driver whose bound does not fall with vdd,
and a wider M2. The output is also close to a negative resistance near
1.1 GHz at ss_hot (|S22| 0.99 without the trap), which the next stack change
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
