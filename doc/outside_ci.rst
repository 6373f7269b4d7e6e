=============================
kelstack runs outside CI
=============================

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
