==========================
kelstack small-signal gain
==========================

1. Gain by stage
================

The small-signal gain from rf_in to rf_out splits into five voltage ratios:
the input (driver input over the 1 V source behind port 1's 50 ohm), the
inverter (inverter output over its input), the coupling to g1 (g1 over the
inverter output), the stack (rf_drain over g1) and the match (rf_out over
rf_drain). The sum of the five in dB is S21, since the source's 1 V gives
0.5 V into a matched port. Every figure below is from the sparam bench of the
whole sign-off run (make check) at 2.44 GHz, with pa_stack, pa_ladder and
pa_trim_dac extracted and pa_driver and pa_mirror as schematics.

The stage gains at each corner are given in the following table, in dB.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12

   * - Corner
     - Input
     - Inverter
     - Coupling
     - Stack
     - Match
     - Total
   * - ss_hot
     - -3.63
     - 12.72
     - -2.52
     - 5.89
     - -4.87
     - 13.60
   * - ss_cold
     - -3.11
     - 11.05
     - -2.62
     - 8.89
     - -4.87
     - 15.35
   * - tt
     - -4.53
     - 15.87
     - -2.86
     - 8.19
     - -4.87
     - 17.82
   * - ff_hot
     - -4.88
     - 15.06
     - -3.17
     - 7.28
     - -4.87
     - 15.44
   * - ff_cold
     - -5.13
     - 16.61
     - -3.28
     - 10.97
     - -4.87
     - 20.32

The match stage is nearly the 150 to 50 ohm step-down (-4.77 dB without
loss), so it is the same at every corner. The input stage loses 3 to 5 dB
because the inverter's gate and Miller capacitance load the 50 ohm source.

2. Where the slow hot gain came from
====================================

The row gain_small_signal (12 dB at every corner) was missed at ss_hot and
ss_cold by the first cut (9.9 and 11.5 dB). The gain was recovered in this
order, each step at the least cost in stress margin at ff_cold, 3.6 V and
saturation:

1. The driver's coupling capacitor went from 0.58 to 1.8 pF, so g1 takes
   0.75 of the inverter's swing instead of half (coupling stage -2.5 dB at
   ss_hot). The g1 swing is bounded by the inverter's own rails, so the
   stress at ff_cold stays set by the stack's share of the drain swing.
2. C2 stayed at 2.47 pF with C3 and C4 at 132 and 102 fF, which keeps the
   stack stage high at the slow corners while the fast cold corner stays at
   1.93 V (design failure notes, section 13). On the schematic this gave
   12.4 dB at ss_hot.
3. The drawn stack carries 330 to 430 fF on each of d1 to d3 where the
   estimate held 30 fF, and its stack stage at ss_hot fell to 5.8 dB (total
   11.1 dB extracted). The inverter and its power-down header were made
   twice as wide, which raised the inverter stage at ss_hot from 8.2 to
   12.7 dB for a 2.1 dB larger input loss, and the total to 13.6 dB.

M1's gate-drain stress at ff_cold, 3.6 V and saturation is printed by the
compression bench as m1_vdg_sat_v beside the worst pair of the whole stack:
1.33 V against 1.93 V (M3's drain-source) on the extracted cells. The g1
swing is held by the inverter's rails, so M1's gate-drain pair is not the
one that sets the stress.
