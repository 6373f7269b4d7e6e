=============================
kelstack verification records
=============================

These records hold the runs that CI does not make (the crossings and the
2 us carrier), the mismatch figures of the whole sign-off run, and three
studies on the extracted stack, ladder and DAC (the deep n-well junctions,
the C_k tolerance and the second-harmonic trap), the trap's board
tolerance and a step of the bias reference under the carrier, each with the
command that made it.

1. Crossings
============

Each block's shortest bench was run once at the crossings that the
specification's ranges allow, with ``make crossings``, which runs
``signoff sim crossings/kelstack_crossings.toml BENCH --corner CORNER
--samples 0`` for the driver_loop, equaliser_loop, equaliser_sweep, sparam,
startup, powerdown, bias_sweep and trim benches, on the drain-equalised mirror
and with the deep n-well junction capacitance counted once (section 4). The stack, ladder and DAC were extracted, as in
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
and the fast process at -40 C with low resistors and capacitors on 3.6 V is
the locked corner ff_cold, so neither is repeated here. The crossings were
run on the fourth revision (the equaliser's probe at the OTA's output and
the board trap of section 6). The results are given in the following table,
as the worst over the six crossings with the corner that gave it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Row
     - Limit
     - Worst at the crossings
   * - driver_phase_margin
     - >= 45 deg
     - 88.3 deg, ss_cold_passives_low
   * - equaliser_phase_margin
     - >= 45 deg
     - 86.3 deg, ff_hot_passives_high
   * - equaliser_crossover
     - <= 100 MHz
     - 1.38 MHz, ff_cold_passives_high
   * - equaliser_loop_sign (phase at 1 Hz)
     - -20 to 20 deg
     - -0.63 deg, ff_cold_passives_high
   * - equaliser_loop_gain (at 1 Hz)
     - >= 40 dB
     - 74.4 dB, ff_hot_low_rails
   * - equaliser_error (2.4, 3.0 and 3.6 V, -40, 25 and 85 C)
     - <= 5 mV
     - 1.53 mV, ff_hot_passives_high
   * - equaliser_offset (d1 from 0.4 to 1.1 V)
     - <= 5 mV
     - 1.61 mV, ff_hot_passives_high
   * - gain_small_signal
     - >= 12 dB
     - 14.0 dB, ff_hot_low_rails
   * - rollett_k
     - > 1
     - 8.33, ss_cold_high_rails
   * - startup_settle
     - <= 5 us
     - 0.25 us, ss_cold_high_rails
   * - bias_settle
     - <= 5 us
     - 0.51 us, ss_cold_passives_low
   * - ibat_powerdown (3.6 V)
     - <= 5 uA
     - 1.83 uA, ss_cold_passives_low
   * - vpeak_powerdown (3.6 V)
     - <= 2.0 V
     - 1.54 V, ff_hot_low_rails
   * - Trimmed current, nominal sample, at the corner's own battery
     - 1.84 to 2.16 mA
     - 1.976 mA, ss_hot_passives_low, to 2.034 mA, ff_hot_passives_high
   * - vds_quiescent (2.4, 3.0 and 3.6 V, -40, 25 and 85 C)
     - <= 25 %
     - 29.2 %, ss_cold_high_rails (missed at all six)

Every block works at every crossing. The one row missed is vds_quiescent,
which the sign-off holds at the typical process alone: at the slow and fast
processes the quiescent Vds of a stacked device departs from a quarter of the
battery by 27.3 to 29.2 % at one temperature end, because M4's Vds follows
its own Vgs while the ladder taps follow the battery. The case stands on the
pending list (crossing_vds_quiescent). At ss_cold_passives_low the
equaliser_sweep bench printed an offset of 0.128 mV, which the sign-off read
as a figure missing its unit's prefix and so left unjudged; the bench now
declares that figure as printed in mV.

2. Mismatch
===========

The whole sign-off run (make check, in .ci/run on a clean clone) draws 12
fixed-seed mismatch samples in four rows, with pa_stack, pa_ladder and
pa_trim_dac extracted, the drain-equalised mirror and the board trap of
section 6. The results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Row
     - Samples
     - Result
   * - vpeak_rated_mismatch (function, 0 dBm, 3.6 V)
     - 12 at ff_cold
     - 1.901 to 1.916 V, every sample under 2.0 V
   * - swing_symmetry_mismatch (function, 0 dBm, 3.0 V)
     - 12 at tt
     - sigma of the swing spread 0.59 % (spread 23.0 % at the nominal sample of the compression bench)
   * - iq_trimmed (trim, 2.4, 3.0 and 3.6 V)
     - 12 at each of 5 corners
     - 1.935 to 2.069 mA, every one of the 180 inside 1.84 to 2.16 mA
   * - mirror_matching (trim, code 8, 3.0 V)
     - 12 at tt
     - sigma/mean 3.9 % untrimmed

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
corner --at vbat=3.0 --at cycles=450,4880 --samples 0``, then
``benches/long_runs.tcl`` on the two run folders), once with the board
network without a trap and once with the 4.26 nH trap of section 6. The
stack, ladder and DAC were extracted, with the junction capacitance counted
once (section 4), and the driver and mirror came from their schematics. The
ten corners ran side by side, each in its own copy of the tree, and their
posts five at a time (97 s and 1.4 GB each for a 2 us record).

For each gate the following table gives the offset still left after 450
cycles, as the 2 us run's last 20-cycle mean less the 450-cycle run's, and
the 450-cycle run's own estimate of it, in mV as left / estimated.

.. list-table::
   :header-rows: 1
   :widths: 16 19 13 13 13 13 13

   * - Corner and board
     - Pout, 450 cycles and 2 us (dBm)
     - Driver
     - g1
     - g2
     - g3
     - g4
   * - tt, no trap
     - 12.5293, 12.5632
     - -0.13 / 1.00
     - 4.80 / 7.44
     - 2.05 / 5.92
     - 0.57 / 2.31
     - 0.07 / 1.00
   * - tt, trap
     - 12.7443, 12.7740
     - -0.17 / 1.00
     - 5.16 / 8.62
     - 1.70 / 6.26
     - 0.36 / 2.67
     - 0.18 / 1.00
   * - ss_hot, no trap
     - 11.5050, 11.5559
     - -0.17 / 2.59
     - 5.00 / 6.33
     - 2.91 / 6.62
     - 0.94 / 2.75
     - 0.10 / 1.76
   * - ss_hot, trap
     - 11.7886, 11.8380
     - -0.18 / 2.58
     - 4.84 / 6.71
     - 3.07 / 6.55
     - 0.78 / 2.71
     - 0.03 / 1.00
   * - ss_cold, no trap
     - 12.8484, 12.8838
     - -0.15 / 2.61
     - 4.72 / 6.66
     - 2.13 / 5.51
     - 0.50 / 2.29
     - 0.01 / 1.00
   * - ss_cold, trap
     - 13.1147, 13.1441
     - -0.17 / 2.32
     - 4.34 / 6.04
     - 1.99 / 5.57
     - 0.32 / 2.26
     - 0.02 / 1.00
   * - ff_cold, no trap
     - 13.1304, 13.1467
     - 0.02 / 2.68
     - 3.70 / 10.50
     - 0.54 / 4.05
     - 0.02 / 1.65
     - 0.08 / 1.00
   * - ff_cold, trap
     - 13.2228, 13.2354
     - -0.04 / 2.78
     - 3.65 / 10.73
     - 0.76 / 4.08
     - -0.03 / 1.66
     - 0.01 / 1.00
   * - ff_hot, no trap
     - 12.0444, 12.0768
     - -0.03 / 1.59
     - 4.96 / 10.47
     - 1.39 / 5.77
     - 0.18 / 2.39
     - 0.01 / 1.00
   * - ff_hot, trap
     - 12.2671, 12.2950
     - -0.06 / 1.00
     - 4.95 / 10.33
     - 1.38 / 5.94
     - -0.01 / 2.35
     - 0.00 / 1.00

No gate reads low at any corner. The estimate takes the step between the
last two 20-cycle means, 150 cycles apart, as one exponential with the
slowest time constant of that gate: 400 ns on the driver and g1, whose tails
the equaliser's loop through M1 and d1 sets (280 to 360 ns late in the
runs), and 150 ns on g2 to g4, whose ladder taps settle within about 90 ns.
A faster tail then reads high, and below 1 mV the estimate reads 1 mV, the
scatter of a settled gate's 20-cycle means over 2 us. The estimate reads g1
1.3 to 2.9 times high and g2 to g4 up to 4.6 mV above what is left, and its
largest value, 10.7 mV on g1 at ff_cold with the trap, keeps 9.3 mV of the
20 mV of the settled rows. The output power moves by 0.013 to 0.051 dB
between 450 cycles and 2 us, within the plan's 0.2 dB.

3.1 Compression runs
--------------------

The compression bench's own runs start from the operating point with the
carrier on, so the run with the largest estimate at each condition of the
settled rows, and the saturation run, were continued to 2 us by hand, from
the decks of ``signoff sim signoff/kelstack.toml compression --corner
CORNER --at vbat=VBAT --samples 0`` with the trap fitted and only the stop
time changed. The results are given in the following table, in mV as left
/ estimated.

.. list-table::
   :header-rows: 1
   :widths: 14 20 13 13 13 13 13

   * - Corner and battery
     - Drive
     - Driver
     - g1
     - g2
     - g3
     - g4
   * - ss_cold, 3.0 V
     - 1 dBm
     - -0.22 / 2.35
     - 5.48 / 6.16
     - 2.39 / 5.91
     - 0.44 / 2.46
     - 0.04 / 1.00
   * - ss_cold, 3.0 V
     - 1.44 dBm (saturation)
     - -0.18 / 4.16
     - 4.59 / 9.50
     - 2.71 / 5.66
     - 0.66 / 2.19
     - 0.04 / 1.00
   * - ss_hot, 2.4 V
     - -1 dBm
     - -0.12 / 1.71
     - 4.67 / 6.32
     - 2.77 / 5.57
     - 0.65 / 2.01
     - 0.03 / 1.00
   * - ss_hot, 2.4 V
     - 3 dBm
     - -0.34 / 7.71
     - 6.53 / 11.03
     - 3.13 / 5.69
     - 0.74 / 2.03
     - 0.04 / 1.00
   * - ss_hot, 2.4 V
     - -2.02 dBm (saturation)
     - -0.11 / 1.10
     - 4.83 / 5.31
     - 2.67 / 5.39
     - 0.58 / 1.94
     - 0.03 / 1.00
   * - ff_cold, 3.6 V
     - -1 dBm
     - -0.01 / 1.31
     - 3.42 / 10.00
     - 0.98 / 5.28
     - 0.06 / 2.19
     - 0.15 / 1.00
   * - ff_cold, 3.6 V
     - -0.19 dBm (saturation)
     - -0.05 / 2.26
     - 3.46 / 10.03
     - 1.10 / 5.27
     - 0.20 / 2.71
     - 0.19 / 1.00

No gate reads low here either. The closest is g1 in the saturation run at
ss_hot and 2.4 V, 4.83 mV left against 5.31 mV estimated. Only these seven
runs were continued; the other drives and the model bench's runs were not.

4. Deep n-well junctions on the extracted stack
===============================================

Magic's extraction of pa_stack holds the wells of M2 to M4 as linear
capacitors, one from each p-well to its deep n-well and one from each deep
n-well to the substrate, at a single 120 aF/um2 of drawn well. The wire
loads also carried the kit's pw2dn and ps2dn diodes on the same nets, with
the drawn areas and their own capacitance, so each well junction was
counted twice (design failure notes, note 16).

4.1 Capacitances
----------------

The extracted capacitors and the diodes' capacitance are compared in the
following table. The extracted values are those of the merged extraction
that ``make build/extracted/pa_stack_merged.spice`` writes. The diodes'
values come from an AC run at 2.44 GHz of the six diodes alone, in ngspice
with ``set ngbehavior=hsa`` and the sign-off's header of the corner named,
at 0 V and at the quiescent bias of tt and 3.0 V (d1 0.72 V, d2 1.58 V,
d3 2.29 V and rf_drain 3.00 V, read at the start of the compression
bench's first run).

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Junction
     - Extracted (fF)
     - Diode at 0 V, tt (fF)
     - Diode at 0 V, ss_hot (fF)
     - Diode at the quiescent bias, tt (fF)
   * - M2 p-well to deep n-well (d1 to dnw2)
     - 48.6
     - 167.1
     - 220.4
     - 125.0
   * - M3 p-well to deep n-well (d2 to dnw3)
     - 48.6
     - 167.1
     - 220.4
     - 129.5
   * - M4 p-well to deep n-well (d3 to dnw4)
     - 68.2
     - 232.6
     - 307.0
     - 179.9
   * - M2 deep n-well to substrate
     - 66.2
     - 110.2
     - 139.8
     - 74.4
   * - M3 deep n-well to substrate
     - 66.0
     - 110.2
     - 139.8
     - 68.8
   * - M4 deep n-well to substrate
     - 88.7
     - 135.5
     - 172.1
     - 78.1

At the quiescent bias the kit's p-well junction is 2.6 to 2.7 times the
extracted capacitor, and its deep n-well junction 0.9 to 1.1 times.

4.2 Figures with and without the diodes' capacitance
----------------------------------------------------

The benches were run on three forms of the same netlist. In the first the
junctions are counted twice, as in the wire loads before this change. In the
second the diodes keep their DC current and breakdown but have no
capacitance, so the extracted capacitors alone count the junctions (the wire
loads now committed). In the third the six well capacitors are removed from
a copy of the merged extraction and the diodes keep their capacitance. This
last form is no sign-off netlist, but it shows the kit's junction model
alone as a reference. The compression bench's figures are given in the
following table, from ``signoff sim signoff/kelstack.toml compression
--corner CORNER --at vbat=3.0 --samples 0`` at tt and ss_hot, with the
stack, ladder and DAC extracted and the driver and mirror from their
schematics.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt, counted twice
     - tt, extracted alone
     - tt, diodes alone
     - ss_hot, counted twice
     - ss_hot, extracted alone
     - ss_hot, diodes alone
   * - pout_3db_dbm
     - 12.16
     - 12.19
     - 12.18
     - 11.30
     - 11.37
     - 11.35
   * - pae_3db_pct
     - 28.06
     - 29.07
     - 28.77
     - 26.44
     - 28.09
     - 27.49
   * - gain_small_db
     - 18.98
     - 19.64
     - 19.46
     - 14.95
     - 15.86
     - 15.51
   * - h2_dbc
     - -26.87
     - -26.32
     - -26.59
     - -23.90
     - -23.31
     - -23.63
   * - vds_phase_spread_deg
     - 23.27
     - 19.12
     - 20.40
     - 29.83
     - 24.02
     - 26.43
   * - swing_spread_pct
     - 25.91
     - 26.97
     - 27.31
     - 25.95
     - 25.08
     - 25.63
   * - gate_offset_mv
     - 2.22
     - 2.21
     - 2.16
     - 4.82
     - 4.38
     - 4.17

The sparam bench's figures at each corner's own battery (3.0 V at tt, 2.4 V
at ss_hot) are given in the following table, from ``signoff sim
signoff/kelstack.toml sparam --corner CORNER --samples 0`` on the same three
netlists.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt, counted twice
     - tt, extracted alone
     - tt, diodes alone
     - ss_hot, counted twice
     - ss_hot, extracted alone
     - ss_hot, diodes alone
   * - gain_db
     - 17.59
     - 18.49
     - 18.24
     - 13.68
     - 14.92
     - 14.39
   * - k_min
     - 14.93
     - 13.18
     - 13.03
     - 12.85
     - 10.32
     - 10.82

The stress at the fast cold corner is given in the following table, from
``signoff sim signoff/kelstack.toml compression --corner ff_cold --at
vbat=3.6 --samples 0`` on the same three netlists. The worst pair was M3's
drain and source in all three.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Counted twice
     - Extracted alone
     - Diodes alone
   * - vpeak_sat_v
     - 1.936
     - 1.974
     - 1.972
   * - m1_vdg_sat_v
     - 1.344
     - 1.336
     - 1.336
   * - pout_3db_dbm
     - 15.27
     - 15.30
     - 15.29
   * - h2_dbc
     - -30.30
     - -28.89
     - -29.05

4.3 Choice for sign-off
-----------------------

The double count is not a pessimism that the sign-off can keep. It costs
0.7 to 1.2 dB of gain and 1.0 to 1.7 points of PAE, but it raises the least
Rollett K by 1.8 to 2.5, lowers H2 by 0.5 to 1.4 dB, and at ff_cold and
3.6 V it reads the peak terminal-pair voltage at saturation 38 mV low
(1.936 against 1.974 V). The diodes in the wire loads therefore keep the
kit's DC current and breakdown and lose their capacitance, and the
extraction alone counts each junction once. Against the diodes-alone
reference this leaves a small optimism, because Magic's 120 aF/um2 is below
the kit's p-well junction. The gain reads up to 0.53 dB high (sparam,
ss_hot), the PAE up to 0.60 points high and the phase spread up to 2.4 deg
low, while the least K reads within 0.5 of the reference and the stress
1.2 mV above it.

With the committed wire loads the stress rows at ff_cold and 3.6 V hold with
less margin. The function bench gives 1.978 V at the 0 dBm rated drive on
the nominal sample and 1.971 to 1.984 V over its 12 mismatch samples
(``signoff sim signoff/kelstack.toml function --corner ff_cold --at
vbat=3.6``), against 1.925 to 1.943 V in the whole sign-off run. The
power-down battery current at ff_hot and 3.6 V reads 1.61 uA, as in the
whole run, every gate settles within 0.29 us of the pd release at tt, and
one trim run at ff_hot and 3.6 V chose code 8 (powerdown, startup and trim
benches, each with ``--samples 0``).

The whole sign-off was not rerun, so the README, the datasheet and the
pending list still give the figures of the run with the junctions counted
twice. The three netlists were compared at tt and ss_hot at 3.0 V and at
ff_cold at 3.6 V only. The model bench, the trim bench's samples and the
other corners of the function bench were not run with the committed wire
loads.

5. C_k at plus and minus 20 % at the fast cold corner
=====================================================

The stress test of design review finding R2 was repeated on the extracted
stack with the committed wire loads. C2, C3 and C4 were scaled together by
1.2 and by 0.8 in a copy of the tree. Each cap_mim_m3_1 of the merged
extraction was given the side sqrt(k) (w + dw) - dw, where dw is the kit's
edge bias at the low-capacitance corner (0.055 um), so that each
capacitance scales by exactly k at ff_cold. The schematic netlist's three
capacitors were resized the same way, because the sign-off compares the
extraction with the schematic. The sides and the capacitances at ff_cold are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 12 36 36

   * - Capacitor
     - Devices
     - Side, 0.8, nominal and 1.2 (um)
     - Capacitance at ff_cold, 0.8, nominal and 1.2 (fF)
   * - C2
     - 4
     - 15.593, 17.44, 19.110
     - 1743, 2179, 2615
   * - C3
     - 2
     - 5.021, 5.62, 6.162
     - 91.7, 114.7, 137.6
   * - C4
     - 2
     - 4.395, 4.92, 5.395
     - 70.5, 88.1, 105.7

The compression bench was run in each copy with ``signoff sim
signoff/kelstack.toml compression --corner ff_cold --at vbat=3.6 --samples
0``, with the stack, ladder and DAC extracted and the driver and mirror from
their schematics. Its figures at saturation are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - C_k x 0.8
     - Nominal
     - C_k x 1.2
   * - Drive at saturation (dBm)
     - -0.65
     - -0.32
     - -0.14
   * - vpeak_sat_v (worst pair M3 drain to source in all three)
     - 1.893
     - 1.974
     - 2.029
   * - m1_vdg_sat_v
     - 1.332
     - 1.336
     - 1.338
   * - swing_spread_pct
     - 47.16
     - 28.03
     - 25.30
   * - m1_vds_fund_v
     - 0.776
     - 0.763
     - 0.750
   * - m2_vds_fund_v
     - 0.980
     - 0.976
     - 0.971
   * - m3_vds_fund_v
     - 0.762
     - 0.858
     - 0.927
   * - m4_vds_fund_v
     - 0.611
     - 0.742
     - 0.842
   * - vds_phase_spread_deg
     - 15.90
     - 14.73
     - 14.81
   * - gate_offset_mv
     - 3.75
     - 2.99
     - 3.06

Scaled together, the C_k move the swing between the upper devices and
leave M1 and M2 almost where they are. At 1.2 times the peak terminal-pair
voltage at saturation reaches 2.029 V across M3's drain and source, 29 mV
over the 2.0 V limit of vpeak_sat, while M1's drain-gate peak stays at
1.34 V. At 0.8 times the stress falls to 1.893 V, but M4's swing falls to
0.61 V and the swing spread rises to 47 %. The 1.2 case lies beyond the
kit's own spread of the MIM capacitance, since the low-capacitance corner
sits 11 % below nominal, so 1.2 times the ff_cold value is 1.03 to 1.06
times the nominal one. The first cut's figures for this test in the design
review findings (R2, 1.935 and 1.865 V) do not hold for the extracted stack.

With the trap of section 6 fitted, the same three cases read 1.835 V
(0.8 times), 1.908 V (nominal) and 1.954 V (1.2 times), each across M3's
drain and source, with a swing spread of 44.0, 23.8 and 21.9 % and H2 of
-40.1 to -39.5 dBc (``signoff sim signoff/kelstack.toml compression
--corner ff_cold --at vbat=3.6 --samples 0`` in a copy of the tree for
each case, the schematic's C3 scaled by the same factor). The 1.2 case then
keeps 46 mV of the 2.0 V limit.

Only ff_cold at 3.6 V was run, on the nominal sample, with the three
capacitors scaled together. The function bench's rated-drive stress, the
other corners and each capacitor scaled alone were not run. The scaled
netlists were scratch copies and are not kept.

6. Second-harmonic trap on the board
====================================

A series L-C from rf_drain to ground, resonant at 4.88 GHz, was added to a
copy of the off-core network. Its loss is a series resistance of
2 pi 4.88 GHz L / 12, so that its Q is 12 at its own frequency and it draws
no DC. At 2.44 GHz the trap reads -3 w0 L, a capacitance of 1/(3 w0^2 L),
which the L-match's shunt capacitor gives up so that the fundamental match
stays. Below 3.15 nH that capacitance exceeds the whole 0.45 pF shunt
capacitor, so no trap from 1 to 3 nH keeps the match without a change to
the L-match itself, and three values from 3.3 to 4.26 nH were tried.

6.1 Elements
------------

For each trap the shunt capacitor was set so that the admittance of the
off-core network at rf_drain keeps its imaginary part at 2.44 GHz. The
elements and the network's impedance at rf_drain are given in the following
table, from an AC run of the off-core network alone into 50 ohm in ngspice
with ``set ngbehavior=hsa``.

.. list-table::
   :header-rows: 1
   :widths: 10 11 11 11 19 19 19

   * - Trap L
     - Trap C
     - Series R
     - Shunt C
     - Impedance, 2.44 GHz (ohm)
     - Impedance, 4.88 GHz (ohm)
     - Power to the load, 2.44 GHz
   * - none
     -
     -
     - 0.45 pF
     - 98.7 + j50.0
     - 79.0 - j99.3
     - 80.7 %
   * - 3.3 nH
     - 0.322 pF
     - 8.43 ohm
     - 0.0186 pF
     - 100.0 + j51.8
     - 8.2 + j0.5
     - 82.6 %
   * - 3.6 nH
     - 0.295 pF
     - 9.20 ohm
     - 0.0545 pF
     - 99.9 + j51.7
     - 8.9 + j0.5
     - 82.5 %
   * - 4.26 nH
     - 0.250 pF
     - 10.89 ohm
     - 0.1158 pF
     - 99.7 + j51.4
     - 10.5 + j0.4
     - 82.2 %

The trap passes the fundamental with slightly less loss than the shunt
capacitor it replaces, because at 2.44 GHz its Q is 18 (a reactance of
3 w0 L over a resistance of w0 L / 6) against the capacitor's 12.

6.2 Stability and choice of L
-----------------------------

The least Rollett K and the gain at every corner at 3.0 V are given in the
following table, from ``signoff sim signoff/kelstack.toml sparam --corner
CORNER --at vbat=3.0 --samples 0`` in a copy of the tree for each trap, with
the stack, ladder and DAC extracted and the driver and mirror from their
schematics. The least K fell near 1.2 GHz without the trap and near 1.3 GHz
with it.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - No trap, K and gain (dB)
     - 3.3 nH, K and gain (dB)
     - 3.6 nH, K and gain (dB)
     - 4.26 nH, K and gain (dB)
   * - tt
     - 13.18, 18.49
     - 10.07, 18.69
     - 10.34, 18.68
     - 10.80, 18.65
   * - ss_hot
     - 10.46, 15.12
     - 6.76, 15.32
     - 7.08, 15.31
     - 7.65, 15.28
   * - ss_cold
     - 10.54, 16.85
     - 7.29, 17.05
     - 7.58, 17.03
     - 8.08, 17.00
   * - ff_cold
     - 17.44, 20.02
     - 14.04, 20.22
     - 14.35, 20.20
     - 14.86, 20.17
   * - ff_hot
     - 19.43, 14.99
     - 15.88, 15.18
     - 16.19, 15.17
     - 16.73, 15.14

At each corner's own battery, the condition of the sign-off's rows, the
4.26 nH trap gives a least gain of 15.08 dB and a least K of 7.70, both at
ss_hot and 2.4 V. The compression bench at tt and ss_cold, 3.0 V, is given
for the three traps in the following table, from ``signoff sim
signoff/kelstack.toml compression --corner CORNER --at vbat=3.0 --samples
0`` in the same copies.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - No trap
     - 3.3 nH
     - 3.6 nH
     - 4.26 nH
   * - h2_dbc, tt
     - -26.32
     - -41.46
     - -40.56
     - -39.70
   * - pout_3db_dbm, tt
     - 12.19
     - 12.54
     - 12.53
     - 12.47
   * - pae_3db_pct, tt
     - 29.07
     - 31.56
     - 31.52
     - 31.05
   * - vpeak_sat_v, tt
     - 1.445
     - 1.501
     - 1.414
     - 1.423
   * - gate_offset_mv, tt
     - 2.21
     - 4.24
     - 1.94
     - 3.21
   * - gate_offset_mv, ss_cold
     - 3.40
     - 116.53
     - 118.77
     - 123.27

The 4.26 nH trap keeps the most of the shunt capacitor, the highest least K
of the three and, with 3.6 nH, the lowest stress at tt, so it was run at
every corner.

6.3 Results with 4.26 nH
------------------------

The figures with the 4.26 nH trap and without a trap are given in the
following table, from ``signoff sim signoff/kelstack.toml compression
--corner CORNER --at vbat=VBAT --samples 0`` and the sparam runs of
section 6.2, with the stack, ladder and DAC extracted and the driver and
mirror from their schematics. Each cell gives the figure without the trap
first. The gate_offset_mv column and those of section 6.2 come from the
earlier three-window geometric estimate, not from that of section 3.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner and battery
     - h2_dbc
     - pout_3db_dbm
     - pae_3db_pct
     - gain_db (sparam)
     - k_min
     - gate_offset_mv
   * - tt, 3.0 V
     - -26.32, -39.70
     - 12.19, 12.47
     - 29.07, 31.05
     - 18.49, 18.65
     - 13.18, 10.80
     - 2.21, 3.21
   * - ss_hot, 3.0 V
     - -23.31, -37.96
     - 11.37, 11.67
     - 28.09, 29.98
     - 15.12, 15.28
     - 10.46, 7.65
     - 4.38, 5.10
   * - ss_cold, 3.0 V
     - -24.40, -38.11
     - 12.71, 13.01
     - 35.82, 38.40
     - 16.85, 17.00
     - 10.54, 8.08
     - 3.40, 123.27
   * - ff_cold, 3.0 V
     - -29.25, -40.45
     - 12.70, 12.90
     - 26.33, 27.95
     - 20.02, 20.17
     - 17.44, 14.86
     - 3.16, 3.84
   * - ff_hot, 3.0 V
     - -29.10, -41.46
     - 11.96, 12.19
     - 22.76, 24.22
     - 14.99, 15.14
     - 19.43, 16.73
     - 4.10, 4.40
   * - ss_hot, 2.4 V
     - -23.85, -38.84
     - 7.48, 7.74
     -
     -
     -
     - 3.78, 4.04

At ff_cold and 3.6 V the peak terminal-pair voltage at saturation reads
1.974 V without the trap and 1.909 V with it, H2 -28.89 and -39.72 dBc, and
the gate offset 2.99 and 3.17 mV.

The trap meets the H2 stretch row at every corner (-38.0 to -41.5 dBc at
3.0 V) and the typical PAE stretch row (31.05 % at tt). It raises the output
power at 3 dB compression by 0.20 to 0.30 dB and the PAE by 1.5 to 2.6
points, lowers the stress at ff_cold and 3.6 V, and keeps the least K at
7.65 or more, where the first cut's trap (attempts on open rows, section 2)
had brought it to -1.80 at ss_hot. At ff_hot and 3.0 V the stress rises from
1.455 to 1.534 V, a condition that no row limits. Every limit row of output
power, PAE, stress and gain holds at every corner.

With the three-window geometric estimate of that time, the row
settled_compression read 123.27 mV on g3 at ss_cold and 1 dBm of drive,
because the later of its two steps was the larger and the ratio was bounded
at 0.99, and the trap was not fitted. With the estimate of section 3, which
bounds each gate's tail by its slowest time constant, the compression bench
with the trap reads 9.50 mV at ss_cold and 3.0 V (g1, saturation run),
11.03 mV at ss_hot and 2.4 V (g1, 3 dBm) and 10.03 mV at ff_cold and 3.6 V
(g1, saturation run), and the 2 us runs of section 3 show that no gate is
read low there. The trap is therefore fitted in pa_offcore.spice, and the
sign-off runs every bench with it.

6.4 Board tolerance
-------------------

The trap's L and C were each moved by 5 % in the four combinations, with
the series resistance following L and the shunt capacitor held at
0.1158 pF, in a copy of the tree for each case. The figures are given in
the following table, from ``signoff sim signoff/kelstack.toml compression
--corner CORNER --at vbat=3.0 --samples 0`` and the sparam bench at the
same point, with the stack, ladder and DAC extracted. The trap resonates at
4.65 GHz with both parts high and at 5.13 GHz with both low.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 14 14 14 16

   * - L and C
     - Corner
     - h2_dbc
     - pout_3db_dbm
     - pae_3db_pct
     - vpeak_sat_v
     - Least K, gain (dB)
   * - nominal
     - tt
     - -39.68
     - 12.467
     - 31.04
     - 1.423
     - 10.81, 18.65
   * - nominal
     - ss_hot
     - -37.94
     - 11.673
     - 29.97
     - 1.380
     - 7.66, 15.28
   * - +5 %, +5 %
     - tt
     - -34.92
     - 12.409
     - 30.48
     - 1.456
     - 11.16, 18.55
   * - +5 %, +5 %
     - ss_hot
     - -33.02
     - 11.592
     - 29.30
     - 1.408
     - 8.10, 15.17
   * - +5 %, -5 %
     - tt
     - -39.30
     - 12.466
     - 31.11
     - 1.424
     - 10.68, 18.66
   * - +5 %, -5 %
     - ss_hot
     - -37.57
     - 11.681
     - 30.10
     - 1.376
     - 7.47, 15.30
   * - -5 %, +5 %
     - tt
     - -40.11
     - 12.467
     - 30.96
     - 1.435
     - 10.93, 18.63
   * - -5 %, +5 %
     - ss_hot
     - -38.38
     - 11.662
     - 29.83
     - 1.392
     - 7.84, 15.25
   * - -5 %, -5 %
     - tt
     - -36.96
     - 12.512
     - 31.47
     - 1.452
     - 10.50, 18.70
   * - -5 %, -5 %
     - ss_hot
     - -35.38
     - 11.735
     - 30.48
     - 1.379
     - 7.24, 15.34

H2 is the figure that moves: with both parts 5 % high the notch falls to
4.65 GHz and H2 rises by 4.8 to 4.9 dB, to -33.02 dBc at ss_hot, which
still meets the stretch row's -30 dBc. The PAE at tt stays at 30.48 % or
more, the least K at 7.24 or more and the gain within 0.1 dB. Only tt and
ss_hot at 3.0 V were run, on the nominal sample; the shunt capacitor's own
tolerance was not run.

7. Start-up and the equaliser under the carrier
===============================================

7.1 Dead state at every battery
-------------------------------

The bias_sweep bench runs one operating point at each of 2.4, 3.0 and
3.6 V, each started by .nodeset from the equaliser's dead state (M1 hard
on, rep_g and g1 at 1.3 V, d1 at 0.15 V, rep_d at ground). At every corner
and at -40, 25 and 85 C each point reached the biased state, with
|rep_d - d1| at most 1.50 mV (ff, 85 C) and rep_d from 0.453 V (ss, -40 C,
2.4 V) to 0.991 V (ff, 85 C, 3.6 V), from ``signoff sim
signoff/kelstack.toml bias_sweep --corner CORNER --at vbat=3.0 --samples
0``. The figures equal those of the earlier dc sweep at tt, ss_hot and
ff_hot, because the kit's start-up file (ngbehavior=hsa) already reapplied
the .nodeset at each point of that sweep; the operating point at each
battery now makes the seed explicit.

7.2 Release with low passives
-----------------------------

The locked corners ff_cold and ff_hot already have low resistors and low
capacitors, so the startup bench of the sign-off releases pd there on every
CI run. At ff_cold every gate was within 20 mV 0.24 us after the release
(``signoff sim signoff/kelstack.toml startup --corner ff_cold --samples
0``). No crossing was added for it.

7.3 Step of the bias reference under the saturation drive
---------------------------------------------------------

The bias_step bench steps iref by 0.2 uA (2 %) with a 1 ns edge after 6000
cycles of the saturation drive (3 dB beyond the compression drive) and runs
3000 cycles more, with the stack, ladder and DAC extracted and the board
trap fitted. It was run by ``make bias-step`` (``signoff sim
crossings/kelstack_crossings.toml bias_step --corner CORNER --samples 0
--at vbat=VBAT --at drive_dbm=DRIVE``). The settling of rep_g and g1 is
given in the following table, from 20-cycle window means, with the
settling time to within 10 % of the step at the centre of its window.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss_hot, 2.4 V, rep_g
     - ss_hot, 2.4 V, g1
     - ff_cold, 3.6 V, rep_g
     - ff_cold, 3.6 V, g1
   * - Drive at the source
     - -2.02 dBm
     - -2.02 dBm
     - -0.19 dBm
     - -0.19 dBm
   * - Step
     - 1.398 mV
     - 1.383 mV
     - 1.048 mV
     - 1.018 mV
   * - Overshoot
     - 0.01 %
     - 0.01 %
     - 0.05 %
     - 1.11 %
   * - First move the wrong way
     - 0.29 %
     - 2.22 %
     - 0
     - 0
   * - Settling to 10 %
     - 143 ns
     - 242 ns
     - 86 ns
     - 143 ns

Both nodes settle without ringing: the window means turn once at most, g1
at ss_hot by 31 uV in its first window before it rises steadily. The other
gates move by 0.16 mV or less, which leaves their window means at the level
of the integrator's scatter. The loop under the carrier is therefore well
damped at both ends of the battery. The bench ran 6000 cycles before the
step because at ss_hot, 2.4 V the gates still rose by 0.6 mV between 1500
and 2000 cycles of carrier. Each run took about 9 CPU-minutes. Only the
nominal sample at these two corners was run.

8. Second power setting
=======================

The split of M1 and of the driver changes the paths that the settled
estimate bounds, so the 2 us check of section 3 was run again at tt (``make
long-runs CORNER=tt``, stack, ladder and DAC extracted, driver and mirror
from their schematics, high setting). The function bench's output moved by
0.037 dB between 450 cycles and 2 us. The following table gives each gate's
offset from its 2 us mean at 450 cycles against the estimate.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Gate
     - Left at 450 cycles
     - Estimated
   * - driver input
     - -0.07 mV
     - 1.00 mV
   * - g1
     - 5.05 mV
     - 11.90 mV
   * - g2
     - 2.02 mV
     - 5.92 mV
   * - g3
     - 0.15 mV
     - 2.23 mV
   * - g4
     - -0.03 mV
     - 1.00 mV

No gate reads low. The other four corners were not rerun. The equaliser's
own loop is the same in both settings (1.26 and 1.28 MHz crossing at tt,
equaliser_loop bench), so the time constants of stack_nodes.tcl were kept.
In the low setting the compression bench runs 750 cycles, because its
strongest drives leave a fast tail that the estimate reads several times
over (design failure notes, section 36). A 1350-cycle run of the first
cut's saturation deck at tt left 2.6 mV on the driver input and about 4 mV
on g1 at cycle 450 against 70.9 mV estimated, so the estimate bounds that
tail too. No 2 us run of the low setting was made.
