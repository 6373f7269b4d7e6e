================================
kelstack design review findings
================================

1. Findings
===========

The plan was reviewed against the specification before any design work, and
again later by reading alone. Its second revision (floating deep n-wells,
drive and settled bias) had one more review of the same kind, whose findings
are R13 to R15. Its third revision (drain equaliser, second power setting,
whole core drawn) was reviewed once more against the specification, the plan
and the landed netlists and sign-off logs, with findings R16 to R22. R19 and
R20 concern the second power setting, which is now built, and R21 the whole
core drawn, which is not; R21 gives the fix that the plan takes and the run
that will cover it. Its fourth revision (second-harmonic trap,
settled figures, the equaliser's own loop) was reviewed in the same way,
with findings R23 to R28. Each finding below gives the failing case, its
severity, the fix taken and the test or run that covers it. A state of
"covered" means that the named test or run exists and is part of CI; "open"
means that the case is on the pending list (signoff/pending). Figures of
R1 to R12 are from schematic simulations of the first cut; later figures
come from sign-off runs with the stack, ladder and DAC extracted, as each
row says. None comes from the model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - R1
     - Stack devices sized for gm R_opt of 0.92 at compression leave eq. 3.5
       with no positive C2, and 150 ohm taken as the per-device R_opt puts
       the whole swing on M1.
     - serious
     - Per-device R_opt of 37.5 ohm, devices sized for gm R_opt of 2 or more
       from a compression transient, and a calculator that refuses
       (k-1) gm R_opt - 1 below 0.5.
     - tests/stack_caps.test (Table 3.1 values, a case at 0.92 that must
       fail); compression bench prints each device's fundamental Vds, Vgs and
       phase and swing_spread_pct at every corner. With the floating deep
       n-wells M2's fundamental gm at 3 dB compression is 58 mS at tt, 3.0 V
       (gm R_opt 2.2, from a transient of the compression deck with the
       device currents saved). Covered.
   * - R2
     - At ff_cold, 3.6 V and saturation, eq. 3.7 gives 2.07 V gate-drain with
       the planned sizing, and C_k sized at typical let one device take 30 %
       of the swing.
     - serious
     - Every terminal pair is budgeted with eq. 3.7; the driver's saturated
       swing is bounded by the inverter's own rails through a 1.8 pF
       coupling capacitor, and C2 to C4 are set for the fast cold corner.
     - compression bench vpeak_sat_v over all six pairs of M1 to M4 and
       m1_vdg_sat_v at ff_cold (1.974 V extracted); project rows vpeak_rated
       at the 0 dBm rated drive (1.978 V) and vpeak_rated_mismatch over 12
       samples (1.984 V worst). Outside CI, on the extracted stack of the
       third revision at ff_cold, 3.6 V and saturation, C2 to C4 at 0.8 and
       1.2 times give 1.893 and 2.029 V against 1.974 V nominal
       (verification records, section 5). Covered; the +20 % case exceeds
       2.0 V and is listed on the pending list (ck_plus20_stress).
   * - R3
     - A one-finger bias replica has an Iq sigma of 18 to 31 %, beyond the
       trim range.
     - serious
     - Replica of 16 fingers of M1's geometry, common-centroid inside M1's
       array, with its own mismatch draw.
     - trim bench with 12 samples at every corner (iq_trimmed, iq_untrimmed,
       mirror_matching), chosen codes in its log. Covered.
   * - R4
     - Powering up with the carrier on costs 80 to 200 CPU-minutes a run.
     - serious
     - The function bench holds the carrier at zero until the bias has
       settled, then measures about 40 cycles; every bench's CPU time is
       listed in the README.
     - function bench; README bench-time table. The function bench at
       ss_cold, timed with signoff sim, took 14.1 s of CPU for its two runs
       (3.0 and 3.6 V, 10 us of bias settling and 40 cycles each). Covered.
   * - R5
     - Short runs start from a gate bias that has not seen the RF, while the
       upper gates keep their charge for 50 to 200 ns.
     - moderate
     - The short CI runs stand only while a 2 us run differs from them by
       less than 0.2 dB and 20 mV.
     - 2 us comparison per corner, outside CI (make long-runs): within
       0.015 dB and 3.7 mV of the 450-cycle runs at every corner, on the
       extracted stack, ladder and DAC. Each run also prints its own
       remaining gate offset (rows settled_compression and settled_function).
       Covered.
   * - R6
     - One foot offset on the ladder serves one battery voltage; M1 to M3
       lose headroom at 2.4 V and M4 at 3.6 V.
     - moderate
     - Taps set for eq. 3.6 at 3.0 V, with the error at 2.4 and 3.6 V
       budgeted.
     - bias_sweep bench, project row vds_quiescent at -40, 25 and 85 C.
       Covered.
   * - R7
     - A 1.5 Mohm ladder draws 2.7 uA at 3.6 V, low resistors and 85 C.
     - moderate
     - A string of at least 2 Mohm.
     - powerdown bench at ff_hot 3.6 V, ladder and stack currents apart.
       Covered.
   * - R8
     - The L-match's shunt C does not short the second harmonic, so H2 sits
       near -22 dBc against the -30 dBc stretch row.
     - moderate
     - A 4.88 GHz series trap off the core, if the rows need it.
     - compression bench h2_dbc. Outside CI, a trap of 4.26 nH and 0.25 pF
       (Q 12) with the shunt C cut to 0.117 pF gave -35.0 dBc at tt,
       -32.1 dBc at ss_hot and -38.3 dBc at ff_cold, and PAE 28.5 % at tt,
       but \|S22\| reached 1.002 near 1.1 GHz at ss_hot (least K -1.80), so the
       trap was not fitted. On the third revision a 4.26 nH trap keeps the
       least K at 7.65 or more and gives -38.0 to -41.5 dBc and 31.1 % PAE at
       tt, but the gate bias at ss_cold no longer settles under the carrier
       (123 mV left on g3), so it is still not fitted (verification
       records, section 6). Open (stretch row).
   * - R9
     - With iref open, "nearest 2.0 mA" returns the largest reading as a
       success; with iref 35 % low it returns code 15 with the part 17 % low.
     - moderate
     - The procedure fails on a table that does not rise with the code, or
       whose best reading is more than 3 % from 2.0 mA.
     - tests/trim.test with the failing tables and one that passes at
       code 15. Covered.
   * - R10
     - A synchronised power-down never rises if the radio stops the clock
       right after dropping en.
     - moderate
     - en low or rst_n low asserts pd and clears ready through the
       asynchronous set and clear of the sequencer's registers; only the
       release goes through the two-flop synchroniser and the 64-cycle count.
     - logic bench (benches/logic_tb.sv): en dropped with no clock edge
       after it, en dropped with one edge and the clock then stopped, and a
       reset from ready with the clock stopped; rows logic_failures and
       logic_unknown_outputs. The planted fault ctrl_pd_synchronised (en
       taken into the synchroniser as data) is caught by logic_failures.
       Covered.
   * - R11
     - Trimming each part at the corner's own core voltage hides the core
       rail's effect on the DAC: a part trimmed at 1.62 V reads 2.0 mA there,
       while a real part trimmed at 1.80 V could read 1.80 mA.
     - serious
     - The code search holds vdd at 1.80 V, vbat at 3.0 V and 25 C; the final
       reading keeps the code and the mismatch draw and applies the corner's
       vdd, vbat and temperature.
     - trim bench (iq_trimmed at every corner). Covered.
   * - R12
     - A trim code written while the clock is stopped is lost if the trim
       register is clocked by clk.
     - moderate
     - The trim register is clocked by trim_we itself and reset to code 8
       by rst_n, so a write needs no clk.
     - logic bench: all 16 codes written with en low and the clock stopped,
       and a write under reset. In the function bench the code is written
       the same way through the transistor-level buffers before the clock
       starts, at every corner. Covered.
   * - R13
     - A second ladder string opened only at its ends keeps its upper
       segments across the keeper's, so tap2 sits near 2.7 V in power-down
       and M1 sees about 2.7 V from drain to gate.
     - serious
     - The active string is a 1/N copy of the keeper, switched from vbat by a
       5 V PMOS and joined to tap3 and tap2 by a 5 V PMOS and a 5 V
       transmission gate, all driven through a level shifter on vbat. It
       never touches tap4. In power-down every one of its joins is open.
     - powerdown bench at every corner, 3.6 V: power-down entered from the
       active state, with the three tap voltages, M1's drain-to-gate
       voltage, vpeak_powerdown and ibat_powerdown (ff_hot). Covered.
   * - R14
     - A p-well tied to its source through 20 kohm forward-biases the source
       junction at ff, -40 C, 3.6 V and saturation, where M4's Vds peaks
       near 1.9 V.
     - moderate
     - Each p-well stays on its own source. Only the deep n-well floats, through
       20 kohm of res_high_po to its own drain (RW2 to RW4 in pa_stack).
     - compression bench at every corner prints each device's Vds
       fundamental and phase; project row vds_phase_spread. Covered.
   * - R15
     - The mirror's tap filter and C2 on g2, fed from about 400 kohm of
       ladder, settle in microseconds, so short runs measure an unsettled
       bias and even a 2 us run keeps part of the offset.
     - moderate
     - The active string brings the tap resistance to tens of kilohms, the tap
       filter falls from 1.8 pF to 0.2 pF and g1's feed resistor from 37 to
       15 kohm. The carrier of every large-signal run lasts 300 cycles, and
       each run prints the gate offset still to settle.
     - project rows settled_compression, settled_function (and their 2.4 and
       3.6 V rows) and bias_settle; the 2 us comparison per corner, outside
       CI, recorded in the long-run comparison. Covered.
   * - R16
     - A pass device under the follower cannot lift the replica's drain to
       d1: the follower pins idac near 0.98 V at ff, 25 C and 3.6 V, while
       quiescent d1 reaches about 1.0 V at ff_hot, so rep_d stays 20 to
       50 mV off and the trimmed current drifts 7.8 to 9 %.
     - serious
     - One loop. The M2 replica and the follower are gone; the DAC drives
       rep_d, and a folded-cascode OTA on vdd compares rep_d with d1 through
       a 200 kohm, 1 pF low-pass and drives rep_g.
     - bias_sweep bench: row equaliser_error (|rep_d - d1| at most 5 mV from
       2.4 to 3.6 V at -40, 25 and 85 C, every corner, at most 1.50 mV in
       the sign-off run); trim bench, row iq_trimmed over 180 samples
       (1.935 to 2.069 mA). Covered for the one power setting built.
   * - R17
     - An OTA range of 0.5 to 1.0 V misses quiescent d1 at both ends (0.44 V
       at ss_cold and 2.4 V, 1.0 to 1.03 V at ff_hot and 3.6 V); an NMOS
       pair on 1.62 V needs about 0.7 V of common mode.
     - serious
     - A low-threshold PMOS input pair in weak inversion folded into NMOS
       sinks at 0.1 to 0.2 V, so the inputs work from ground to 1.1 V on a
       1.62 V rail.
     - equaliser_sweep bench at ss_cold and ff_hot: row equaliser_offset
       (offset at most 5 mV with d1 forced from 0.4 to 1.1 V, 0.17 and
       1.58 mV in the sign-off run); row equaliser_error at ss_cold and
       2.4 V. Covered.
   * - R18
     - A pass device held off in power-down leaves a second stable state at
       the release at ff_cold: rep_g and g1 high, M1 hard on, d1 at 0.1 to
       0.3 V and the loop dead below the OTA's range.
     - serious
     - The single loop of R16, with an OTA whose pair still conducts into
       its folds with both inputs at ground (its well is on vdd, which raises
       its threshold there). A first OTA with diode loads at 0.4 V had that
       dead state below 0.35 V of input and was dropped (design failure
       notes, section 25).
     - startup bench at every corner, ff_cold and ff_hot with low resistors
       and capacitors: rows bias_settle and startup_settle (every gate within
       20 mV in 0.842 us at worst, ss_cold at 2.4 V), and the largest
       battery current during the release (ibat_release_peak_ma, 3.15 mA at
       ff_hot). The
       bias_sweep bench starts its DC sweep from the dead state at every
       corner and temperature; row equaliser_error fails if it holds.
       Covered.
   * - R19
     - The low setting's first targets contradicted each other: at tt it
       needs at least 28.6 mW of DC power for 6.0 dBm, above a half-power
       limit, and its PAE is at most 12.5 % against 15 %.
     - moderate
     - The low setting's rows follow from the high setting's figures: at
       least 4.0 dBm at every corner, DC power at most 32 mW at tt, PAE a
       stretch row of 12.5 % at tt, compared with the high setting's PAE at
       equal output.
     - compression bench in the low setting at every corner (rows
       pout_3db_low, pdc_3db_low, pae_3db_low_typical, vpeak_sat_low and
       their settled rows) and the datasheet's comparison of both settings
       at equal output (datasheet, section 4.3). The sign-off run meets
       every row but pdc_3db_low, which reads 39.4 mW at tt: the low
       setting's gain expands before it compresses, so its 3 dB point lies
       near saturation at 10.6 dBm, not near 6 dBm as the failing case
       assumed. Open: on the pending list with four attempts (attempts
       record, section 8).
   * - R20
     - A driver half switched by its header alone leaves its NMOS biased, so
       the core current falls only to about 0.69 of the whole (3.9 mA
       instead of 2.85 mA at tt).
     - moderate
     - Each half of the driver is switched at both rails, or its input is
       held at ground.
     - The second half is cut at its header (M3b) and its foot (M4). Its
       gates stay on the shared input, because switches that held them at
       vss cost the high setting 1 to 2 dB of gain (design failure notes,
       section 33). The compression bench prints the driver's core current
       in each setting (driver_small_ma, driver_3db_ma), the startup bench
       prints its quiescent value in both and the row driver_current_low
       holds their ratio to 0.55 at every corner (0.51 at worst). The
       planted fault driver_half_select_swapped, which turns the second
       half on in the low setting, fails that row at 1.94. Covered.
   * - R21
     - The assembled core's extraction would lose the deep n-well junctions,
       which live in pa_wire_loads beside the estimated wire capacitors.
     - moderate
     - The junctions move into a SPICE file of their own above every drawn
       level, and only the wire capacitors are dropped.
     - the assembly's row prints the upper-source node capacitance against
       the leaf-level run. Open: pa_driver, pa_mirror and the assembly are
       not drawn (signoff/pending).
   * - R22
     - The CI recount for the third revision reaches about 223
       CPU-minutes, or 31 minutes on 8 cores, before the extracted driver
       and mirror slow the large-signal runs.
     - moderate
     - CI is held at 30 minutes by halving the model bench, not by cutting a
       corner, a sample or a settled carrier.
     - README bench table with each bench's CPU time and the whole
       .ci/run's wall and CPU time: the model bench at ss_cold fell from
       749 to 351 CPU-seconds, and the whole .ci/run took 23 minutes and
       163 CPU-minutes. With the second power setting built, .ci/run
       took 39.8 minutes and 301 CPU-minutes on a clean clone of
       2968684, and the
       model bench was not halved. Open (signoff/pending, ci_budget).
   * - R23
     - The loop bench's probe between rep_g and rep_gate also breaks the
       replica's Miller loop (2.5 pF from rep_d to rep_g), so the printed
       95 deg was that local loop's margin at 2.1 GHz. The phase was
       wrapped and the low-frequency phase gated nothing, so a loop of the
       wrong sign that does not latch would read a margin above 180 deg.
     - serious
     - pa_mirror brings out the OTA's output devices as ota_out, and the
       probe goes between ota_out and rep_g, so the Miller loop stays
       closed. The sweep starts at 1 Hz with a continuous phase, and the
       loop's gain and phase at 1 Hz get rows of their own.
     - equaliser_loop bench at every corner: rows equaliser_phase_margin
       (at least 45 deg), equaliser_crossover (at most 100 MHz),
       equaliser_loop_sign (within 20 deg of zero at 1 Hz) and
       equaliser_loop_gain (at least 40 dB at 1 Hz); at tt the loop crosses
       at 1.26 MHz with 86.3 deg and 79.5 dB at 1 Hz, and the Miller
       loop's own crossing (2.10 GHz, 94.9 deg) is printed beside it. Over
       the five corners the loop crosses at 0.68 to 2.15 MHz with 84.2 deg
       or more (sign-off run). The planted fault equaliser_inputs_swapped
       reads -17 to -67 dB at 1 Hz and fails equaliser_loop_gain. Covered.
   * - R24
     - The three-window geometric estimate read the g1 tail 2.7 times low at
       450 cycles (1.8 mV against 4.8 mV left at tt) and 6 times high at
       900 cycles, and 123 mV on g3 with the trap at ss_cold.
     - serious
     - The last step is taken as one exponential with the slowest time
       constant of each gate's tail (400 ns on the driver and g1, 150 ns on
       g2 to g4), so a faster tail reads high. A faster two-pole d1 filter
       was tried and left the g1 tail unchanged, because that tail is set
       by the equaliser's loop through M1 and d1, not by the filter
       (design failure notes, section 30).
     - make long-runs at every corner with and without the trap: no gate
       reads low, and g1 reads 6.0 to 10.7 mV against 3.7 to 5.2 mV left
       after 2 us (verification records, section 3). Long compression runs
       of the saturation and largest-offset drives at ss_cold 3.0 V, ss_hot
       2.4 V and ff_cold 3.6 V with the trap (same section). tests/measure.test
       holds the estimate to known answers, both orders of two modes and
       garbled input; the case near the turn of two cascaded poles is a
       listed miss. Covered.
   * - R25
     - vpeak_sat kept 26 mV of margin at ff_cold and 3.6 V (1.974 V), and
       C2 to C4 at 1.2 times gave 2.029 V.
     - moderate
     - The 4.26 nH, Q 12 trap is fitted on the board, with the L-match's
       shunt capacitor reduced to 0.1158 pF.
     - compression bench at ff_cold and 3.6 V: row vpeak_sat 1.908 V with
       the trap; C2 to C4 at 0.8 and 1.2 times give 1.835 and 1.954 V
       (verification records, section 5). Covered.
   * - R26
     - A Q 12 notch is about 400 MHz wide, and L and C both 5 % high move it
       down by about 240 MHz; the least K was found at nominal values only.
     - moderate
     - The trap is judged with L and C each at plus and minus 5 %.
     - compression and sparam benches at tt and ss_hot, 3.0 V, with the
       four tolerance cases: H2 -33.0 dBc at worst (ss_hot, both parts
       5 % high), PAE at tt 30.48 % or more, least K 7.24 or more
       (verification records, section 6). Run outside CI, recorded.
   * - R27
     - The dead-state .nodeset of bias_sweep acted at the first battery of
       its dc sweep only.
     - minor
     - One operating point per battery, each started from the dead state.
     - bias_sweep bench at every corner and -40, 25 and 85 C: row
       equaliser_error (at most 1.50 mV). Covered.
   * - R28
     - The pd release at ff_cold with low passives was thought unrun, and
       no run showed the equaliser under the carrier.
     - minor
     - The locked corners ff_cold and ff_hot already have low resistors and
       capacitors, so the startup bench in CI covers the release there. A
       2 % step of iref under the saturation drive is run at ss_hot, 2.4 V
       and ff_cold, 3.6 V.
     - startup bench at ff_cold and ff_hot (rows bias_settle and
       startup_settle, every gate within 20 mV in 0.24 and 0.26 us in the
       sign-off run); make bias-step, outside CI: rep_g and g1 settle to
       10 % in 86 to 242 ns with 1.1 % overshoot at most and no ringing
       (verification records, section 7). Covered for the release,
       recorded for the step.
