=============================
kelstack verification records
=============================

These records hold the runs that CI does not make (the crossings and the
2 us carrier) and the mismatch figures of the whole sign-off run, each with
the command that made it.

1. Crossings
============

Each block's shortest bench was run once at the crossings that the
specification's ranges allow, with ``make crossings``, which runs
``signoff sim crossings/kelstack_crossings.toml BENCH --corner CORNER
--samples 0`` for the driver_loop, mirror_loop, sparam, startup, powerdown,
bias_sweep and trim benches. The stack, ladder and DAC were extracted, as in
the sign-off. The crossing corners are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Corner
     - Process
     - vdd (V)
     - vbat (V)
     - Temp (C)
     - Resistors and capacitors
   * - ss_cold_high_rails
     - ss
     - 1.98
     - 3.6
     - -40
     - high
   * - ff_hot_low_rails
     - ff
     - 1.62
     - 2.4
     - 85
     - low
   * - ss_hot_passives_low
     - ss
     - 1.62
     - 2.4
     - 85
     - low
   * - ss_cold_passives_low
     - ss
     - 1.62
     - 2.4
     - -40
     - low
   * - ff_cold_passives_high
     - ff
     - 1.98
     - 3.6
     - -40
     - high
   * - ff_hot_passives_high
     - ff
     - 1.98
     - 3.6
     - 85
     - high

The slow process at -40 C with the low rails is the locked corner ss_cold,
so it is not repeated here. The results are given in the following table,
as the worst over the six crossings with the corner that gave it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Row
     - Limit
     - Worst at the crossings
   * - driver_phase_margin
     - >= 45 deg
     - 88.4 deg, ss_cold_passives_low
   * - mirror_phase_margin
     - >= 45 deg
     - 72.4 deg, ff_cold_passives_high
   * - gain_small_signal
     - >= 12 dB
     - 12.5 dB, ss_hot_passives_low
   * - rollett_k
     - > 1
     - 12.5, ss_cold_high_rails
   * - startup_settle
     - <= 5 us
     - 0.28 us, ss_cold_high_rails
   * - bias_settle
     - <= 5 us
     - 0.39 us, ff_hot_passives_high
   * - ibat_powerdown (3.6 V)
     - <= 5 uA
     - 1.83 uA, ss_cold_passives_low
   * - vpeak_powerdown (3.6 V)
     - <= 2.0 V
     - 1.53 V, ff_hot_low_rails
   * - Trimmed current, nominal sample, at the corner's own battery
     - 1.84 to 2.16 mA
     - 1.913 mA, ss_cold_passives_low, to 2.128 mA, ff_hot_passives_high
   * - vds_quiescent (2.4 to 3.6 V, -40, 25 and 85 C)
     - <= 25 %
     - 29.0 %, ss_cold_high_rails (missed at all six)

Every block works at every crossing. The one row missed is vds_quiescent,
which the sign-off holds at the typical process alone: at the slow and fast
processes the quiescent Vds of a stacked device departs from a quarter of the
battery by 26.7 to 29.0 % at one temperature end, because M4's Vds follows
its own Vgs while the ladder taps follow the battery. The case stands on the
pending list (crossing_vds_quiescent).

2. Mismatch
===========

The whole sign-off run (make check) draws 12 fixed-seed mismatch samples in
four rows, with pa_stack, pa_ladder and pa_trim_dac extracted. The results
are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Row
     - Samples
     - Result
   * - vpeak_rated_mismatch (function, 0 dBm, 3.6 V)
     - 12 at ff_cold
     - 1.925 to 1.943 V, every sample under 2.0 V
   * - swing_symmetry_mismatch (function, 0 dBm, 3.0 V)
     - 12 at tt
     - sigma of the swing spread 0.35 % (spread 25.6 % at the nominal sample of the compression bench)
   * - iq_trimmed (trim, 2.4, 3.0 and 3.6 V)
     - 12 at each of 5 corners
     - 1.895 to 2.182 mA; 3 of 180 above 2.16 mA, all at ff_hot and 3.6 V
   * - mirror_matching (trim, code 8, 3.0 V)
     - 12 at tt
     - sigma/mean 4.2 % untrimmed

The drawn cells' own benches were also sampled outside the sign-off, on
their extracted netlists at tt. ``signoff sim signoff/pa_stack.toml
stack_cell --corner tt --samples 30`` gave a ratio of M1's to the replica's
current of 9.37 to 10.52 (sigma 0.31), which the trim corrects.
``signoff sim signoff/pa_trim_dac.toml dac_cell --corner tt --samples 12``
gave a worst step of 3.73 to 4.36 % of the code-8 current.

3. 2 us of carrier against the CI carrier
=========================================

The function bench was run at every corner at 3.0 V with its own 450 cycles
of carrier and with 4880 cycles (2 us), nominal sample, by ``make long-runs
CORNER=corner`` (``signoff sim signoff/kelstack.toml function --corner
corner --at vbat=3.0 --at cycles=450,4880 --samples 0``), with the stack,
ladder and DAC extracted. The gate means are over the last 20 cycles of each
run. The largest difference of a gate mean was on g2 at every corner. The
results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 14 18 18

   * - Corner
     - Pout, 450 cycles
     - Pout, 2 us
     - Difference
     - Largest gate difference
     - Offset left at 450 cycles
   * - tt
     - 12.457 dBm
     - 12.471 dBm
     - 0.014 dB
     - 3.0 mV (g2)
     - 2.7 mV
   * - ss_hot
     - 11.384 dBm
     - 11.399 dBm
     - 0.015 dB
     - 3.7 mV (g2)
     - 5.1 mV
   * - ss_cold
     - 12.780 dBm
     - 12.791 dBm
     - 0.011 dB
     - 2.9 mV (g2)
     - 4.5 mV
   * - ff_cold
     - 13.089 dBm
     - 13.093 dBm
     - 0.004 dB
     - 1.2 mV (g2)
     - 1.1 mV
   * - ff_hot
     - 12.007 dBm
     - 12.012 dBm
     - 0.005 dB
     - 1.3 mV (g2)
     - 1.9 mV

Every corner agrees within the plan's 0.2 dB and 20 mV, so the 450-cycle
runs of CI stand. The offset that each 450-cycle run estimates for itself
(the last column) is of the size of the difference that the 2 us run shows.
