===================================================
kelstack 2.44 GHz stacked-FET power amplifier macro
===================================================

1. Description
==============

kelstack is a 2.44 GHz class-AB power amplifier hard macro in SKY130 for a
wireless microcontroller. It runs straight from the battery (2.4 to 3.6 V)
with no regulator in front of it and delivers more than 9.5 dBm into 50 ohm
at 3 dB compression from 1.8 V devices, from -40 to 85 C.

A self-biased CMOS inverter on the 1.8 V core rail drives the bottom gate of
a four-high stack of nfet_01v8. Each upper device sits in its own p-well on
its source, over a deep n-well tied to its own drain through 20 kohm, so the
well junctions float at RF. A res_high_po ladder sets the three upper gates
in proportion to the battery. It is a 2.4 Mohm keeper string that stays on in
power-down and a string 30 times stiffer that power-down disconnects at
every tap it shares, through 5 V switches and a level shifter. Each upper
gate carries a cap_mim_m3_1 capacitor sized from the stacking equation with
gate-drain capacitance (Design Techniques for High Data Rates in Microwave
and Millimeter-Wave Transmitters, section 3.2.2, eq. 3.5), so the four drain
swings divide the output and add in phase. A replica of M1, placed inside
M1's array, sets the bottom gate from a 10 uA reference through a 4-bit
binary-weighted trim DAC. The DAC drives the replica's drain, and an OTA on
the core rail holds that drain at M1's drain, seen through a 200 ns
low-pass filter, by driving the replica's gate, which feeds M1's gate
through a resistor. The replica then copies M1 at its own drain voltage over
the whole battery range. M1 is drawn as two interleaved halves, M1a and M1b,
and the driver as two halves, each driving one of them through its own
capacitor. A low power setting holds M1b's gate at ground and cuts the
driver's second half at both rails, which halves the quiescent current for
a radio that needs only the lower output class. A small control block
(kelstack_ctrl) synchronises the enable and the setting, sequences power-up
and holds one trim code for each setting. The choke, a series
trap at the second harmonic and the low-pass L-match (Q = 12 each) are
board parts outside the drawn core.

The signal and bias paths are shown below.

::

               vdd (1.8 V)                          vbat (2.4-3.6 V)
                |                                     |          |
   rf_in --C--[pa_driver]--C--+--> g1    [pa_ladder]--+        choke (Q 12, board)
   (50 ohm)     | Rf   pd  --C--|--> g1b (M1b, held at vss in the low setting)
                | high        |           keeper 2.4 Mohm          |
                              |           active /30 --x-- pd      +-- rf_drain --[L-match, Q 12]-- 50 ohm
                              |           | g2 g3 g4               +-- trap 4.88 GHz (Q 12, board)
                              |           v  v  v                  |
   iref --[pa_trim_dac]--[pa_mirror]--Rfeed--+  [pa_stack: M1..M4, C2..C4, replica of M1]
            trim[3:0]   pd        rep_g, rep_d, d1       M2..M4: p-well on source,
                                                          deep n-well --20k-- own drain
   clk, rst_n, en, mode, trim_we, trim_sel, trim_d[3:0] --[kelstack_ctrl]--> pd, high, trim[3:0], ready

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 52 12 18

   * - Cell
     - Contents
     - Supply
     - View signed off
   * - pa_driver
     - AC-coupled self-biased inverter in two halves, each with its own output
       coupling capacitor, feedback resistor, power-down headers, the second
       half's foot, the output tie and the setting logic
     - vdd
     - schematic
   * - pa_stack
     - M1a and M1b interleaved about the replica of M1, M2 to M4, C2 to C4,
       gate stoppers, deep n-well resistors, the setting switches of g1b
     - vbat, vdd
     - extracted layout
   * - pa_ladder
     - keeper string, switched active string, 5 V switches, level shifter
     - vbat
     - extracted layout
   * - pa_trim_dac
     - binary-weighted 4-bit current DAC with dummies, switches
     - vdd
     - extracted layout
   * - pa_mirror
     - drain-equaliser OTA, d1 low-pass filter, bottom-gate feed resistor, power-down clamps
     - vdd
     - schematic
   * - kelstack_ctrl
     - enable and mode synchronisers, power-up sequencer, two trim registers
     - vdd
     - RTL, routed by the stock flow

2. Ports
========

The analog core's ports are listed in the following table. Its pd, high
and trim[3:0] inputs are driven by kelstack_ctrl through standard-cell
buffers.

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 56

   * - Port
     - Direction
     - Domain
     - Description
   * - rf_in
     - input
     - 
     - RF input from a 50 ohm source, AC-coupled inside
   * - rf_drain
     - inout
     - vbat
     - top drain of the stack, to the choke and the L-match
   * - vbat
     - supply
     - 2.4 to 3.6 V
     - ladder and, through the choke, the stack
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - driver, mirror, DAC and control block
   * - vss
     - ground
     - 
     - one ground, tapped once
   * - iref
     - input
     - vdd
     - 10 uA reference current flowing into the pin from a source on vdd
   * - pd
     - input
     - vdd
     - power-down, active high
   * - trim[3:0]
     - input
     - vdd
     - trim code, binary, code 8 nominal
   * - high
     - input
     - vdd
     - power setting: high for the high setting, low for the low setting

The bias mirror's ports are listed in the following table. kelstack_core
ties ota_out, rep_g and rep_gate together. The equaliser's loop bench opens
ota_out from rep_g to measure the equaliser's own loop with the replica's
Miller capacitor in place, and rep_g from rep_gate to find the Miller
loop's crossing.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - rep_d
     - inout
     - replica's drain and the DAC's output, the OTA's non-inverting input
   * - d1
     - input
     - M1's drain, into the 200 kohm and 1 pF low-pass ahead of the OTA's
       inverting input
   * - ota_out
     - output
     - drains of the OTA's output devices
   * - rep_g
     - output
     - compensated node: the Miller capacitor to rep_d and the pull-down in
       power-down
   * - rep_gate
     - input
     - replica's gate net, the input of the 15 kohm feed to g1
   * - g1
     - inout
     - bottom gate, clamped to ground in power-down
   * - pd
     - input
     - power-down, active high: OTA bias off, rep_g, rep_d and g1 to ground
   * - vdd, vss
     - supply
     - core rail and ground

The control block's ports are listed in the following table. They are on
the core rail (vdd) and are driven and read by the chip's logic.

.. list-table::
   :header-rows: 1
   :widths: 12 10 8 30 40

   * - Port
     - Direction
     - Width
     - Timing
     - Description
   * - clk
     - input
     - 1
     - 32 MHz (31.25 ns), may stop at any time
     - clock of the synchronisers and the settle count
   * - rst_n
     - input
     - 1
     - asynchronous, active low
     - low asserts pd, clears ready, sets high and both trim registers to 8,
       with no clock
   * - en
     - input
     - 1
     - asynchronous
     - low asserts pd and clears ready at once; its rise passes a two-flop
       synchroniser on clk
   * - mode
     - input
     - 1
     - asynchronous
     - power setting, 1 for high; reaches high on the third clk edge
   * - trim_we
     - input
     - 1
     - rising edges at least 31.25 ns apart, high and low for 15.6 ns each;
       low while rst_n rises
     - a rising edge loads trim_d into the register that trim_sel picks,
       with clk running or stopped; ignored while rst_n is low
   * - trim_sel
     - input
     - 1
     - setup 2 ns and hold 2 ns to the rise of trim_we
     - 1 loads the high setting's register, 0 the low setting's
   * - trim_d
     - input
     - 4
     - setup 2 ns and hold 2 ns to the rise of trim_we
     - trim code, binary
   * - pd
     - output
     - 1
     - register on clk with an asynchronous set
     - power-down to the analog blocks; high in reset and whenever en is low
   * - high
     - output
     - 1
     - register on clk with an asynchronous set
     - setting to the core, 1 after reset; follows mode whenever clk runs
   * - trim
     - output
     - 4
     - changes after trim_we rises or with high
     - active setting's code to the DAC, 8 after reset
   * - ready
     - output
     - 1
     - register on clk with an asynchronous clear
     - high once the bias has settled; low whenever pd is high and for 64
       clk periods after high changes

3. Operating conditions
=======================

The five corners at which the figures of section 4 were simulated are given
in the following table, with the res_high_po and cap_mim_m3_1 models at the
corner named. The battery column is the corner's own, which a row replaces
where it names a battery (most rows are taken at 3.0 V).

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 14 14 30

   * - Corner
     - Process
     - vdd (V)
     - vbat (V)
     - Temp (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 3.0
     - 25
     - typical
   * - ss_hot
     - ss
     - 1.62
     - 2.4
     - 85
     - high
   * - ss_cold
     - ss
     - 1.62
     - 2.4
     - -40
     - high
   * - ff_cold
     - ff
     - 1.98
     - 3.6
     - -40
     - low
   * - ff_hot
     - ff
     - 1.98
     - 3.6
     - 85
     - low

The RF input is driven from a 50 ohm source and the output drives 50 ohm
through the board network, whose parts are listed in the following table.
Each part has a Q of 12, the trap at its own 4.88 GHz and the others at
2.44 GHz, and each loss sits where it draws no DC. The reference current is
10 uA.

.. list-table::
   :header-rows: 1
   :widths: 22 26 22 30

   * - Part
     - Connection
     - Value
     - Loss
   * - Choke
     - battery to rf_drain
     - 30 nH
     - 5.52 kohm in parallel
   * - Second-harmonic trap
     - rf_drain to ground, series L-C
     - 4.26 nH and 0.250 pF (4.88 GHz)
     - 10.9 ohm in series
   * - L-match shunt capacitor
     - rf_drain to ground
     - 0.1158 pF
     - 46.9 ohm in series
   * - L-match series inductor
     - rf_drain toward the load
     - 4.6 nH
     - 5.88 ohm in series
   * - DC block
     - in series with the load
     - 20 pF
     - 0.27 ohm in series

At 2.44 GHz the trap reads as 0.333 pF, which the shunt capacitor gives up,
so the L-match presents the same load to the stack as the 0.45 pF capacitor
alone did. With its L and C each 5 % off, H2 stays at -33.0 dBc or below at
tt and ss_hot (verification records, section 6).


4. Electrical characteristics
=============================

4.1 Over corners
----------------

The figures of every row at every corner are given in the following table.
They come from the whole sign-off run of ``make check`` (``signoff run
signoff/kelstack.toml``, in .ci/run on a clean clone of commit 2968684)
with pa_stack, pa_ladder and pa_trim_dac extracted from their layouts
(capacitance only) and pa_driver and pa_mirror simulated from their
schematics with estimated wiring, and with the board network of section 3,
trap included. The deep n-well junctions' capacitance is counted once, from
the extraction (verification records, section 4). A row run at more than one
condition of a corner shows its worst. Rows marked (project) are the
project's own, and rows marked report have no limit.

.. include:: datasheet_corners.rst

The 3 dB compression point is where the gain has fallen 3 dB below its value
at the sweep's lowest drive (-24 dBm in the high setting, -18 dBm in the
low), and saturation is 3 dB of drive beyond that point. The compression
sweep of the same run is plotted below at every corner.

.. image:: plot_compression.png

4.2 Mismatch
------------

Five rows draw 12 fixed-seed mismatch samples in the same run. Their spread
is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Row
     - Samples
     - Result
   * - Peak terminal-pair voltage at the 0 dBm rated drive, 3.6 V (vpeak_rated_mismatch, project)
     - 12 at ff_cold
     - 1.858 to 1.883 V, limit 2.0 V
   * - Sigma of the swing spread at the 0 dBm rated drive, 3.0 V (swing_symmetry_mismatch, report)
     - 12 at tt
     - 0.35 %
   * - Quiescent battery current, trimmed (iq_trimmed), 2.4, 3.0 and 3.6 V
     - 12 at each corner and battery
     - 1.944 to 2.053 mA, limit 1.84 to 2.16 mA, all 180 inside
   * - Quiescent battery current at code 8 (iq_untrimmed, report)
     - 12 at each corner and battery
     - 1.921 to 2.273 mA
   * - Sigma/mean of the untrimmed current, 3.0 V (mirror_matching, report)
     - 12 at tt
     - 3.7 %

4.3 Power settings
------------------

The low setting holds M1b's gate at vss through MSH and parts it from g1
at MSN and MSP, and it cuts the driver's second half at its header and its
foot. The replica stays whole, so the same code sets half the stack current,
and each setting is trimmed to its own target. Both settings' figures are
given in the following table, from the sign-off run named in section 4.1
(stack, ladder and DAC extracted, driver and mirror from their schematics).
The low setting's rows are the project's own.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - High setting
     - Low setting
     - Low setting's limit
   * - Quiescent battery current, trimmed, 2.4 to 3.6 V, 12 samples, every corner
     - 1.944 to 2.053 mA
     - 0.968 to 1.030 mA
     - 0.92 to 1.08 mA
   * - Untrimmed quiescent current at code 8, same runs
     - 1.921 to 2.273 mA
     - 0.989 to 1.155 mA
     - report
   * - Driver's quiescent core-rail current, tt
     - see the startup bench
     - 0.502 to 0.505 of the high setting's
     - at most 0.55 of the high setting's
   * - Output power at 3 dB compression, 3.0 V, tt and worst corner
     - 12.36 dBm, 11.50 dBm at ss_hot
     - 10.62 dBm, 9.32 dBm at ss_hot
     - at least 4.0 dBm
   * - DC power at 3 dB compression, 3.0 V, tt
     - 54.9 mW
     - 39.5 mW
     - at most 32 mW (missed, section 13)
   * - PAE at 3 dB compression, 3.0 V, tt
     - 30.4 %
     - 27.1 %
     - at least 12.5 % (stretch)
   * - Peak terminal-pair voltage at saturation, ff_cold, 3.6 V
     - 1.882 V
     - 1.708 V
     - at most 2.0 V, M1b counted
   * - Least Rollett K, 0.1 to 10 GHz, every corner
     - 9.88 (ss_hot)
     - 7.68 (ss_hot)
     - above 1
   * - Small-signal gain at 2.44 GHz, tt
     - 17.12 dB
     - 8.47 dB
     - none
   * - Every gate within 20 mV after a setting change while enabled
     - 0.33 us at tt, 0.79 us at ss_cold (both ways)
     - the same run
     - at most 5 us

The low setting's gain at small signal is about 9 dB below the high
setting's, and at the sweep's lowest drive it has already risen well above
that, so its 3 dB point, counted from that drive, lies near saturation and
not 3 dB below its small-signal gain, and its output there is
only about 2 dB below the high setting's. Its value is the current saved
below that point. At equal output the two settings compare as in the
following table, read from the tt sweeps of the same run at 3.0 V (the last
panel of the compression plot above).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Output
     - Setting
     - DC power
     - PAE
   * - 8.75 dBm
     - low
     - 33.5 mW
     - 21.9 %
   * - 8.75 dBm
     - high
     - about 41 mW (interpolated)
     - about 17 %

These two rows come from the tt sweeps of a run on commit 67cb24d, whose
low setting differs from the signed-off one only in the output tie and
the driver's foot.

The driver's halves each drive one gate half through their own coupling
capacitor, and a switch ties their outputs in the high setting only, so in
the low setting the dead half's capacitor loads nothing (design failure
notes, sections 33 to 35). The four switches that are on in the high
setting (MSN, MSP, MTN and MTP) carry the carrier on both ends of their
channels, so each gate is fed through about 100 kohm of res_high_po and
follows its channel at 2.44 GHz. The high pin then carries a few uA of RF
(design failure notes, section 37). The function bench powers the
amplifier up in the low setting through kelstack_ctrl, changes to the high
setting while enabled and starts the carrier once ready has risen again
(section 11).

4.4 Schematic against extracted
-------------------------------

The rows that the specification holds on the extracted layout are compared
with the same sources simulated from their schematics in the following
table. The schematic figures come from one whole sign-off run with every
cell a schematic, outside CI, with the wiring of the stack estimated (30 fF
on d1 to d3, 60 fF on rf_drain, 10 fF on each deep n-well). It was made
before the control block and the model were added, which changed none of the
compression and sparam benches' figures. The extracted figures come from the
sign-off run of the second revision, with the deep n-well junctions counted
twice; section 4.1 holds this revision's figures, in which counting them once
raised the gain by 0.9 to 1.2 dB and the PAE by 1.0 to 1.7 points at tt and
ss_hot (verification records, section 4). Both runs of this table were made
without the board's second-harmonic trap.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Schematic
     - Extracted
     - Change
   * - pout_3db, worst (ss_hot)
     - 11.52 dBm
     - 11.29 dBm
     - -0.23 dB
   * - pout_3db, tt
     - 12.22 dBm
     - 12.13 dBm
     - -0.09 dB
   * - pout_3db_low_battery (ss_hot, 2.4 V)
     - 7.74 dBm
     - 7.43 dBm
     - -0.31 dB
   * - pae_3db, worst (ff_hot)
     - 21.8 %
     - 22.1 %
     - +0.2 points
   * - pae_3db_typical (tt, stretch)
     - 28.9 %
     - 28.0 %
     - -0.9 points
   * - vpeak_sat (ff_cold, 3.6 V)
     - 1.953 V
     - 1.929 V
     - -0.024 V
   * - h2_3db, worst (ss_hot, stretch)
     - -23.0 dBc
     - -23.8 dBc
     - -0.9 dB
   * - gain_small_signal, worst (ss_hot)
     - 15.5 dB
     - 13.6 dB
     - -1.9 dB

The extracted stack carries 330 to 430 fF on d1 to d3, far more than the
estimate, which costs 1.9 dB of small-signal gain at ss_hot (15.5 against
13.6 dB) and a little output power.

5. Swing symmetry and mirror matching
=====================================

With the gate capacitors of the stacking equation, the four drains swing in
phase and divide the output. The drain waveforms of the last two carrier
cycles at saturation are plotted below, at tt and 3.0 V and at the stress
corner ff_cold and 3.6 V (compression bench, saturation run).

.. image:: plot_drains.png

The fundamentals of each device's Vds at saturation at tt and 3.0 V are
given in the following table (compression bench, extracted).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Device
     - Vds fundamental (V)
     - Vgs fundamental (V)
     - Vds phase (deg)
   * - M1
     - 0.602
     - 0.701
     - 176.8
   * - M2
     - 0.691
     - 0.468
     - 156.8
   * - M3
     - 0.569
     - 0.257
     - 161.5
   * - M4
     - 0.552
     - 0.199
     - 170.7

The swing spread (largest over smallest peak Vds, less one) is 23.0 % at tt
and 16.3 to 49.4 % over the corners, and its sigma over 12 mismatch samples
is 0.59 % (function bench). The Vds phases lie within 20.1 deg of each other
at tt and 24.8 deg at worst (ss_hot). The drawn values of C2 to C4 (2.47 pF, 132 fF
and 102 fF) differ from the calculator's (896, 285 and 220 fF) because the
calculator's values put 2.30 V across a device at ff_cold, 3.6 V and
saturation; the drawn ones shift swing from M1 to M2 and keep every
terminal pair under 2.0 V.

The bias mirror's matching is set by the replica of M1, 16 fingers placed
common-centroid inside M1's array, and by the DAC's common-centroid array.
Over 30 samples of the extracted stack alone (``signoff sim
signoff/pa_stack.toml stack_cell --corner tt --samples 30``) the ratio of
M1's current to the replica's is 9.37 to 10.52 (sigma 0.31, nominal 10.00).
Over 12 samples of the extracted DAC alone the largest step is 3.73 to
4.36 % of the code-8 current. In the whole amplifier the untrimmed
quiescent current at code 8 has a sigma/mean of 3.9 % over 12 samples at tt
(trim bench, row mirror_matching).

The drain equaliser holds the replica's drain within 1.5 mV of M1's in the
quiescent state at every corner, battery (2.4 to 3.6 V) and temperature
(-40, 25 and 85 C), and its offset with d1 forced from 0.4 to 1.1 V is at
most 1.6 mV at ss_cold on 1.62 V and ff_hot on 1.98 V (bias_sweep and
equaliser_sweep benches). The trim removes the constant part of it with the
rest of the mismatch.

6. Trim procedure
=================

The quiescent current is trimmed once in production by trim/trim.tcl, one
search for each setting. It powers the macro up at 3.0 V, 1.80 V and 25 C
in the high setting, steps the code from 0 to 15, reads the quiescent
battery current from a transient at each code and picks the code nearest
2.0 mA, then does the same in the low setting against 1.0 mA. The result is
a trim table of two codes. A search fails with a message when its table is
truncated or garbled, does not rise with the code, or when the chosen
reading is more than 3 % from its target. The codes are then written
through trim_we, trim_sel and trim_d (section 11). The DAC scales the
reference by (17 + code)/25, so code 8 is nominal and one step is 4.0 % of
either target. Each setting's readings are kept in a table file with a
section line (setting high, setting low) ahead of its codes.

The high setting's table read at tt, sample 1, is given below (trim bench
of the sign-off run, extracted DAC and stack); the low setting's readings
at the same codes were not tabulated here.

.. list-table::
   :header-rows: 1
   :widths: 12 22 12 22 12 22

   * - Code
     - Iq (mA)
     - Code
     - Iq (mA)
     - Code
     - Iq (mA)
   * - 0
     - 1.331
     - 6
     - 1.796
     - 12
     - 2.257
   * - 1
     - 1.410
     - 7
     - 1.875
     - 13
     - 2.336
   * - 2
     - 1.487
     - 8
     - 1.947
     - 14
     - 2.413
   * - 3
     - 1.566
     - 9
     - 2.026
     - 15
     - 2.492
   * - 4
     - 1.640
     - 10
     - 2.103
     -
     -
   * - 5
     - 1.719
     - 11
     - 2.182
     -
     -

Code 9 is picked (2.026 mA). Over the 180 runs of the sign-off (5 corners,
3 batteries, 12 samples) the search picked code 5 (15 runs), 6 (51), 7 (69),
8 (36) and 9 (9). The trimmed and untrimmed currents over corners, battery
and samples are plotted below.

.. image:: plot_iq.png

The trimmed current stays within 1.935 to 2.069 mA at every corner, battery
and sample, against 2.0 mA +-8 % (1.84 to 2.16 mA). With the drain
equaliser the battery moves it by at most 0.82 % from 2.4 to 3.6 V at any
corner and sample (ff_cold, sample 9), of which the ladder's active string
takes about 0.8 % (ladder current 24 to 40 uA at ff, 85 C, from the bias
sweep's DC points).

7. Power-down
=============

With pd asserted the driver's header opens, the mirror turns its OTA's bias
off and clamps rep_g, rep_d and g1 to ground, the DAC stops drawing from
iref and the ladder's active string is
disconnected at every tap it shares, while the keeper string holds the upper
gates at a division of the battery. The power-down figures at 3.6 V are
given in the following table (powerdown bench, power-down entered from the
active state, extracted).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Quantity
     - ff_hot, 3.6 V
     - Limit
   * - Battery current
     - 1.61 uA
     - 5 uA
   * - Ladder current
     - 1.59 uA
     -
   * - Stack current
     - 0.020 uA
     -
   * - Core rail current
     - 0.24 uA
     -
   * - Taps g2, g3, g4
     - 0.949, 2.433, 3.587 V
     -
   * - Peak terminal-pair voltage of the stack
     - 1.54 V
     - 2.0 V (project)
   * - M1's drain-gate voltage
     - 1.24 V
     -

8. Stability and start-up
=========================

The driver's feedback loop and the drain equaliser's loop are each broken
with a probe that keeps the DC point. The equaliser's probe sits between the
OTA's output devices (ota_out) and the compensated node (rep_g), so the
replica's Miller capacitor stays in place and the path through the replica,
M1, d1 and the filter is inside the loop. A second probe between rep_g and
rep_gate gives the crossing of the replica's local Miller loop. Each sweep
starts at 1 Hz with a continuous phase, so a loop of the wrong sign reads
180 deg at 1 Hz. The phase margins, the equaliser loop's crossover, gain and
phase at 1 Hz, the Rollett stability factor and the settling after the pd
release are given in the following table (driver_loop, equaliser_loop,
sparam and startup benches of the sign-off run; tt at 3.0 V, ss_hot and
ss_cold at 2.4 V, ff_cold and ff_hot at 3.6 V).

.. list-table::
   :header-rows: 1
   :widths: 44 18 20 18

   * - Quantity
     - tt
     - Worst corner
     - Limit
   * - Driver loop phase margin
     - 93.7 deg
     - 90.0 deg, ss_cold
     - 45 deg
   * - Equaliser loop phase margin (project)
     - 86.3 deg
     - 84.2 deg, ff_hot
     - 45 deg
   * - Equaliser loop crossover (project)
     - 1.26 MHz
     - 2.15 MHz, ff_cold (0.68 MHz at ss_hot)
     - 100 MHz
   * - Equaliser loop gain at 1 Hz (project)
     - 79.5 dB
     - 75.1 dB, ss_hot
     - 40 dB
   * - Equaliser loop phase at 1 Hz (project)
     - -0.44 deg
     - -0.50 deg, ss_hot
     - -20 to 20 deg
   * - Miller loop crossing and margin at the replica's gate
     - 2.10 GHz, 94.9 deg
     - 1.80 to 2.60 GHz, 94.4 deg at ff_cold
     -
   * - Least Rollett K, 0.1 to 10 GHz
     - 10.8
     - 7.71, ss_hot
     - 1
   * - Driver and g1 within 5 % after pd release
     - 0.24 us
     - 0.29 us, ss_cold
     - 5 us
   * - Every gate within 20 mV after pd release (project)
     - 0.292 us (3.0 V)
     - 0.842 us, ss_cold (2.4 V); 0.399 us, ss_hot (2.4 V); 0.241 us,
       ff_cold and 0.258 us, ff_hot (3.6 V)
     - 5 us
   * - Largest battery current during the release
     - 2.09 mA
     - 3.13 mA, ff_hot (3.6 V)
     -

The return ratios at tt are plotted below. The equaliser's loop falls at
20 dB a decade from its OTA's output pole and crosses near 1 MHz, three
decades below the Miller loop's crossing, so a probe at the replica's gate
reads the Miller loop's margin, not the equaliser's.

.. image:: plot_loop.png

At the release the DAC's current first lifts rep_d, the OTA raises rep_g, and
the replica and M1 turn on. The OTA's input pair still conducts into its
folds with both inputs at ground, so the loop has no second state with M1
hard on and d1 near ground. The bias sweep starts an operating point at each
of 2.4, 3.0 and 3.6 V from that state, at every corner and temperature, and
reaches the biased state each time. The locked corners ff_cold and ff_hot
have low resistors and capacitors, so the release is run there on every
sign-off. The control block's ready count (section 11) waits 2.0 us after
the pd release, longer than the slowest settling above, which is timed after
the first release from power-up. After a power-down and return the bias
settles more slowly, and the margin is smaller.

Under the saturation drive a 2 % step of iref moves rep_g and g1 by 1.0 to
1.4 mV, and both settle to within 10 % in 86 to 242 ns with no ringing and
1.1 % overshoot at most, at ss_hot on 2.4 V and at ff_cold on 3.6 V
(make bias-step, verification records, section 7).

The planted fault equaliser_inputs_swapped (the labels of the OTA's two input
gates swapped in pa_mirror's schematic) turns the loop's feedback positive.
The OTA then latches at a rail, the loop's gain at 1 Hz falls to -17 to
-67 dB, and the row equaliser_loop_gain fails at every corner.

9. Envelope model
=================

kelstack_env (model/kelstack_env.va) is a memoryless complex-envelope model
of the whole amplifier for OpenVAF. It maps the input envelope (the
available wave of the 50 ohm source, in volts peak) to the output envelope
across 50 ohm through AM-AM and AM-PM curves whose gain, saturation and
phase depend on the battery voltage and the trim code. With A the input
amplitude, the output amplitude and phase are

* bias = (17 + code) / 25, the DAC's scaling of the quiescent current,
* G_ss = gain_small bias^n_code,
* G(A) = gain_large - (gain_large - G_ss) / (1 + A^2 / a_expand^2),
* A_sat = a_sat (vbat - v_knee) / (3.0 - v_knee),
* A_out = G A / (1 + (G A / A_sat)^(2 smooth))^(1 / (2 smooth)),
* phi = phi_small + phi_code (code - 8) + phi_vbat (vbat - 3.0) +
  alpha A^2 / (1 + beta A^2).

G(A) follows the gain expansion of the class-AB stack before the Rapp term
compresses it. The model bench (``model``) fits these parameters at each
corner to 12 transistor-level runs of the whole amplifier (eight drives at
3.0 V and code 8, -1 dBm at 2.4 V, -6 dBm at 3.6 V, and codes 0 and 15 at
-24 dBm), runs the fitted model in ngspice at the same points, and compares
its output power at 3 dB compression with the transistors'. Every one of
its runs must be settled within 20 mV (row settled_model).

The agreement at every corner is given in the following table (model bench
of the sign-off run, 12 runs a corner, stack, ladder and DAC extracted).

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 12 14 14 14

   * - Corner
     - Transistors (dBm)
     - Model (dBm)
     - Error (dB)
     - Model AM-PM at compression (deg)
     - Fit rms (dB, deg)
     - Gate offset, worst run (mV)
   * - tt
     - 12.36
     - 12.41
     - 0.051
     - 29.2
     - 0.044, 2.1
     - 10.5
   * - ss_hot
     - 11.50
     - 11.52
     - 0.020
     - 33.3
     - 0.057, 2.6
     - 15.3
   * - ss_cold
     - 12.94
     - 12.97
     - 0.024
     - 31.6
     - 0.042, 2.8
     - 14.8
   * - ff_cold
     - 12.84
     - 12.88
     - 0.042
     - 20.5
     - 0.042, 1.1
     - 10.3
   * - ff_hot
     - 12.09
     - 12.09
     - 0.006
     - 31.4
     - 0.061, 0.7
     - 12.5

The error is within 0.05 dB at every corner against the 1 dB of the row
model_agreement. The fitted parameters at tt are gain_small 6.84,
gain_large 33.5, a_expand 0.099 V, n_code 1.22, a_sat 1.37 V, smooth 0.83,
v_knee 1.28 V, phi_small 167.3 deg, phi_code 0.91 deg, phi_vbat 1.5 deg/V,
alpha 8690 deg/V^2 and beta 251 /V^2.

The model's AM-AM and AM-PM at tt are plotted against the transistors
below. The planted fault driver_c2_side_typo (the driver's coupling
capacitors C2a and C2b typed 21.2 x 2.12 um instead of 21.2 x 21.2 um)
moves the model's output power at 3 dB compression at tt from 12.4 to
1.4 dBm in the sign-off run, which the row model_pout_3db (9.5 dBm)
catches.

.. image:: plot_model.png

10. Long modulated records
==========================

``make envelope`` runs the model bench at tt and then the fitted model on
two seeded records at 3.0 V and code 8. The GFSK record is 10,000 symbols at
1 Mbit/s (BT 0.5, h 0.5) at the 0 dBm rated drive. The OFDM record is 100
symbols of 64 QPSK subcarriers (0.5 MHz occupied) with a raised-cosine
taper over the prefix, at an average drive whose peaks reach the model's
compression drive. The adjacent-channel power ratio is taken in 1 MHz
channels, and EVM after one complex gain over the record. The results are
given in the following table, from the model, with the input record's own
figures beside them.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Input
     - Output
   * - GFSK power
     - 0.00 dBm
     - 12.44 dBm
   * - GFSK rms phase error
     - 0.000 deg
     - 0.001 deg
   * - GFSK ACPR, 1 MHz offset
     - -21.6 dB
     - -21.6 dB
   * - GFSK ACPR, 2 MHz offset
     - -65.3 dB
     - -65.2 dB
   * - OFDM peak-to-average ratio
     - 9.66 dB
     - 4.24 dB
   * - OFDM average power
     - -13.28 dBm
     - 7.98 dBm
   * - OFDM EVM
     - 0.0 %
     - 14.0 %
   * - OFDM ACPR, 1 MHz offset
     - -71.2 dB
     - -27.5 dB

The GFSK record has a constant envelope, so the memoryless model passes it
with a fixed gain and phase, and its spectrum is the source's. The OFDM
record's peaks reach compression, and its EVM and ACPR are those of a
compressed peak; a linear mode would need a back-off or a predistorter. The
model has no memory, so the bias settling under the envelope is not in
these figures. The definitions and the run are recorded in the envelope
model records (doc/envelope_records.rst). The records were made with the
model fitted before the board's second-harmonic trap was fitted, and
make envelope was not rerun with the trap; at tt the trap moved the model's
output power at 3 dB compression from 12.24 to 12.51 dBm.

11. Control block
=================

kelstack_ctrl (rtl/kelstack_ctrl.sv) synchronises en from the radio,
releases pd, counts 64 periods of the 32 MHz clock (2.0 us) for the bias to
settle, and then raises ready. en low or rst_n low asserts pd and clears
ready through the asynchronous set and clear of its registers, without a
clock, because the radio may stop the clock right after dropping en. mode
passes two synchroniser stages on clk and a third register, high, which
presents the setting to the core. The stages run whenever clk runs, also
while en is low, so the amplifier powers up in the setting asked for, and a
change of high after the pd release clears ready and restarts the count
with pd held low. A change made with the clock stopped before en rises
lands one edge after the release, and ready then comes 65 periods after
it. Each setting has its own trim register, clocked by trim_we, so a code
written with the clock stopped still lands. trim_sel picks the register
that a write loads, rst_n sets both to code 8, and trim presents the code
of the active setting. Its timing is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Event
     - Latency
   * - en or rst_n falls to pd high and ready low
     - gate delay, no clock
   * - en rises to pd low
     - 2 rising edges of clk (31 to 63 ns)
   * - pd low to ready high
     - 64 periods of clk (2.0 us)
   * - mode changes to high and trim changed, ready low
     - 3 rising edges of clk (63 to 94 ns)
   * - high changed to ready high
     - 64 periods of clk (2.0 us)
   * - trim_we rises to trim
     - gate delay, no clock

The count was sized on the settling of section 8, timed after the first
release from power-up. After a power-down and return the margin is smaller.
In the function bench the block runs in ngspice through
d_cosim (Icarus), from its reset, and drives pd, high and trim[3:0]
through kit inverters (sky130_fd_sc_hd__inv_1) on the core rail. Both codes
are written with en low and the clock stopped, the clock then starts and en
rises at 0.4 us in the low setting. pd falls at 0.458 to 0.459 us and ready
rises at 2.457 us. mode changes at 2.588 us, ready falls and rises again
2.089 us later, and the carrier starts at 4.775 us. Every run reads back
both codes written (code 8), and every gate is within 20 mV of its final
value 0.02 us after the change at tt. Under the 0 dBm carrier no control
pin moves by more than 43.5 mV (35.7 mV at ff_hot to 43.5 mV at ss_cold,
all 34 function runs), against the bench's own bound of 150 mV.

The block's own testbench (benches/logic_tb.sv, Icarus) checks the block
against a reference model of the sequencing over 60,000 seeded random steps
with clock stops, and in directed cases: reset with the clock never started,
en dropped with no clock edge after it, en dropped with one edge and the
clock then stopped, a reset from ready with the clock stopped, and all 16
codes written with en low and the clock stopped. The stock OpenROAD flow
(flow/run.sh) places and routes it on sky130hd at the slow (ss, 100 C,
1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate. The
results are given in the following table (logic and flow benches of the
sign-off run).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Result
     - Limit
   * - Failed checks of the testbench (63,942 checks)
     - 0
     - 0
   * - Unknown outputs after reset
     - 0
     - 0
   * - Worst setup slack, slow and fast, 5 % derate
     - 0.532 ns (slow)
     - 0 ns
   * - Worst hold slack, slow and fast, 5 % derate
     - 0.116 ns (fast)
     - 0 ns
   * - Routing, antenna and electrical violations
     - 0
     - 0
   * - Standard cells, area
     - 115 cells, 1133.6 um2
     -

The worst setup path is trim_sel into a trim register, under the input
delay set on the trim_we clock. The worst path of clk (high through the
code multiplexer to trim[3]) has 21.3 ns of slack at 32 MHz.


12. Layout
==========

pa_stack, pa_ladder and pa_trim_dac are each drawn by one Magic Tcl script
from the PDK's device generators. Each passes its own sign-off
(``signoff run signoff/CELL.toml``): zero DRC errors in KLayout's deck and
in Magic's full rules, an LVS match, and one row on the cell alone. Their
areas are 9369, 8601 and 8237 um2. The views below are made by
tools/layout_png.py from the GDS that ``make layout`` writes.

.. image:: layout_pa_stack.png

.. image:: layout_pa_ladder.png

.. image:: layout_pa_trim_dac.png

13. Open rows
=============

Every row of the specification is met in the sign-off run, the two stretch
rows included: with the board trap, H2 reads -37.1 dBc at worst (ss_hot)
against -30 dBc, and the PAE at tt 30.4 % against 30 %. One project row of
the low power setting is open: its DC power at the 3 dB point reads 39.5 mW at
tt against 32 mW, because its gain expands before it compresses and the
point lies near saturation (section 4.3, attempts record, section 8).

The cases that stay open are listed in signoff/pending, which CI prints. At
the crossing corners (slow and fast process at the temperature ends and the
battery's extremes) the largest quiescent Vds error of a stacked device from
a quarter of the battery read 27.3 to 29.2 % before the second setting,
against the project's 25 %, which the sign-off holds at the typical process
alone (verification records, section 1); the crossings were not rerun with
it. With every cell a schematic, 3 of 12 trim samples at tt stop at the pd
release with a 1e-20 s step in a floating deep n-well's junction (design
failure notes, section 17); the sign-off's extracted netlists complete
every trim run. CI took 39.8 and 45.1 minutes in its last two runs (README,
bench table) against the 30 aimed at. The drawing of the driver and the
mirror and the assembled core are later work (design review findings, R21).
