# kelstack

kelstack is a 2.44 GHz power amplifier hard macro in SKY130 for a wireless
microcontroller. A self-biased CMOS inverter on the 1.8 V core rail drives the
bottom gate of a four-high stack of nfet_01v8 that runs straight from the
battery (2.4 to 3.6 V). Each upper device sits in its own p-well on its source,
over a deep n-well tied to its own drain through 20 kohm, so that the well
junctions float at RF instead of loading the drains. The upper gates are
biased by a res_high_po ladder that tracks the battery: a 2.4 Mohm keeper
string that stays on in power-down, and a string 30 times stiffer that
power-down disconnects at every tap it shares. Each upper gate carries a
cap_mim_m3_1 capacitor sized from the stacking equation with gate-drain
capacitance, so that the four drain swings divide the output and add in
phase. A replica of M1 with a 4-bit trim DAC sets the quiescent current from
a 10 uA reference. The DAC drives the replica's drain, and an OTA on the core
rail holds that drain at the filtered mean of M1's drain by driving the
replica's gate, which also feeds M1's gate through a resistor, so the replica
copies M1 at the same drain voltage over the whole battery range. The choke,
a series trap at the second harmonic and the low-pass L-match (Q = 12 each)
are board parts outside the drawn core. A second, low power setting turns
off half of M1 (M1b) and half of the driver, which halves the quiescent
current for a radio that needs only the lower output class. A small control
block, kelstack_ctrl, synchronises the enable and the setting, sequences
power-up and holds one trim code for each setting. The
stack, the ladder and the DAC are drawn in Magic and signed off extracted,
the control block goes through the stock OpenROAD flow, and a Verilog-A
envelope model fitted to the transistors at each corner carries the long
modulated records. The datasheet (doc/datasheet.rst) gives the figures.

## 1. Block diagram

The signal path and the bias paths are shown below.

```
             vdd (1.8 V)                          vbat (2.4-3.6 V)
              |                                     |          |
 rf_in --C--[pa_driver]--C--+--> g1    [pa_ladder]--+        choke (Q 12, board)
              |        --C--|---> g1b (M1b's gate, held at vss in the low setting)
 (50 ohm)     | Rf   pd     |           keeper 2.4 Mohm          |
                            |           active /30 --x-- pd      +-- rf_drain --[L-match, Q 12]-- 50 ohm
                            |           | g2 g3 g4               +-- trap 4.88 GHz (Q 12, board)
                            |           v  v  v                  |
 iref --[pa_trim_dac]--[pa_mirror]--Rfeed--+  [pa_stack: M1..M4, C2..C4, replica of M1]
          trim[3:0]   pd        rep_g, rep_d, d1       M2..M4: p-well on source,
                                                        deep n-well --20k-- own drain
 clk, rst_n, en, mode, trim_we, trim_sel, trim_d[3:0] --[kelstack_ctrl]--> pd, high, trim[3:0], ready
```

The bottom-gate bias (pa_mirror, the DAC and the replica in pa_stack) is
shown below. The DAC's output is the replica's drain, rep_d, and the OTA
drives rep_g until rep_d equals d1 seen through a 200 ns low-pass filter.

```
 iref --[pa_trim_dac]------ rep_d --+-----------> replica drain (pa_stack)
           trim[3:0]                |
                                    +--(+)
                                        [OTA]--- rep_g --+--> replica gate (pa_stack)
 d1 --[200 kohm, 1 pF low-pass]--------(-)               |
                                                         +--Rfeed 15 kohm--> g1
                                        pd: OTA and DAC off, rep_g, rep_d and g1 to ground
```

The mirror's ports are listed in the following table. kelstack_core ties
ota_out, rep_g and rep_gate together. The equaliser's loop bench opens
ota_out from rep_g to measure the equaliser's own loop with the replica's
Miller capacitor in place, and rep_g from rep_gate to find the Miller loop's
crossing.

| Port | Direction | Description |
|---|---|---|
| rep_d | inout | replica's drain and the DAC's output, the OTA's + input |
| d1 | input | M1's drain, into the 200 ns low-pass ahead of the OTA's - input |
| ota_out | output | drains of the OTA's output devices |
| rep_g | output | compensated node: the Miller capacitor to rep_d and the pull-down in power-down |
| rep_gate | input | replica's gate net, the input of the 15 kohm feed to g1 |
| g1 | inout | bottom gate, clamped to ground in power-down |
| pd | input | power-down, active high: OTA bias off, rep_g, rep_d and g1 to ground |
| vdd, vss | supply | core rail and ground |

## 2. Control block and power settings

kelstack_ctrl synchronises en from the radio, releases pd, waits 64 periods
of the 32 MHz clock (2.0 us) for the bias to settle and then raises ready.
en low or rst_n low asserts pd and clears ready at once, without a clock.
mode selects the power setting. It passes a synchroniser of three stages on
clk, the last of which is high, the setting presented to the core, and a
change of high while enabled clears ready and restarts the count with pd
held low. Each setting has its own trim register, clocked by trim_we, so a
code written with the clock stopped still lands, and trim_sel picks the
register that a write loads. trim presents the code of the active setting.
The ports are listed in the following table.

| Port | Direction | Width | Timing | Description |
|---|---|---|---|---|
| clk | input | 1 | 32 MHz (31.25 ns), may stop at any time | clock of the synchronisers and the settle count |
| rst_n | input | 1 | asynchronous, active low | low asserts pd, clears ready, sets high and both trim registers to 8, with no clock |
| en | input | 1 | asynchronous | low asserts pd and clears ready at once; its rise passes a two-flop synchroniser on clk |
| mode | input | 1 | asynchronous | power setting, 1 for high; it reaches high on the third clk edge |
| trim_we | input | 1 | rising edges at least 31.25 ns apart, 15.6 ns high and low; low while rst_n rises | a rising edge loads trim_d into the register that trim_sel picks, with clk running or stopped; ignored while rst_n is low |
| trim_sel | input | 1 | setup 2 ns and hold 2 ns to the rise of trim_we | 1 loads the high setting's register, 0 the low setting's |
| trim_d | input | 4 | setup 2 ns and hold 2 ns to the rise of trim_we | trim code |
| pd | output | 1 | register on clk with an asynchronous set | power-down; high in reset and whenever en is low; falls on the second clk edge after en rises |
| high | output | 1 | register on clk with an asynchronous set | setting to the core, 1 after reset; follows mode whenever clk runs, also while disabled |
| trim | output | 4 | changes after trim_we rises or with high | active setting's code to the DAC, 8 after reset |
| ready | output | 1 | register on clk with an asynchronous clear | rises 64 clk periods after pd falls or after high changes; low whenever pd is high |

In the high setting M1a and M1b (each half of M1) and both halves of the
driver run. In the low setting M1b's gate g1b is parted from g1 and held at
vss by switches on the core rail, and the driver's second half is cut at
both rails, while the replica stays as it is, so the stack-to-replica ratio
falls from 10 to 5 and the same DAC serves a 1.0 mA target. The production
trim (trim/trim.tcl) searches the high setting and then the low one at 3.0
V, 25 C and 1.80 V, each against its own target, and returns a trim table
of two codes. Its table files hold a section for each setting, as in the
following example, and a file with no section line answers in both.

```
# code  battery current (A)
setting high
0   1.3056e-03
...
15  2.4576e-03
setting low
0   7.2080e-04
...
15  1.3568e-03
```

## 3. Results

The main figures are listed in the following table, from one whole sign-off
run of `make check` (`signoff run signoff/kelstack.toml`, in `.ci/run` on a
clean clone of commit 2968684, four planted faults caught) with
pa_stack, pa_ladder and pa_trim_dac extracted from their layouts (capacitance only)
and pa_driver and pa_mirror simulated from their schematics. The sign-off
tool labels every row of that run "on the schematic", because two of the
five cells stay schematics. Every row at every corner, the mismatch spread,
the schematic against the extracted figures, the model and the control
block's timing are in the datasheet (doc/datasheet.rst).

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| Output power at 3 dB compression | >= 9.5 dBm | 12.36 dBm | 11.50 dBm, ss_hot | compression |
| Output power at 3 dB compression, 2.4 V | >= 6.0 dBm at ss_hot | | 7.61 dBm, ss_hot | compression |
| PAE at 3 dB compression | >= 20 % | 30.4 % | 23.7 %, ff_hot | compression |
| DC power at 3 dB compression | <= 80 mW at tt | 54.9 mW | | compression |
| Peak terminal-pair voltage at saturation, 3.6 V | <= 2.0 V at ff_cold | | 1.882 V, ff_cold | compression |
| Output power at 0 dBm drive, powered up by kelstack_ctrl | >= 9.5 dBm | 12.54 dBm | 11.42 dBm, ss_hot | function |
| Quiescent battery current, trimmed, 2.4 to 3.6 V, 12 samples | 1.84 to 2.16 mA | | 1.944 to 2.053 mA over 180 runs | trim |
| Power-down battery current, 3.6 V | <= 5 uA at ff_hot | | 1.61 uA, ff_hot | powerdown |
| Small-signal gain at 2.44 GHz | >= 12 dB | 17.1 dB | 13.2 dB, ss_hot | sparam |
| Least Rollett K, 0.1 to 10 GHz | > 1 | 13.6 | 9.88, ss_hot | sparam |
| Driver loop phase margin | >= 45 deg | 93.5 deg | 89.4 deg, ss_cold | driver_loop |
| Driver and g1 settling after pd release | <= 5 us | 0.25 us | 0.32 us, ss_cold | startup |
| Model's output power at 3 dB compression against the transistors | <= 1 dB | 0.051 dB | 0.051 dB, tt | model |
| Failed checks and unknown outputs of the control block's testbench | 0 | 0 and 0 | | logic |
| Setup and hold slack of the routed control block, slow and fast, 5 % derate | >= 0 ns | | 0.532 ns setup (slow), 0.116 ns hold (fast) | flow |
| Routing and DRC violations of the routed control block | 0 | 0 | | flow |
| Equaliser loop phase margin (project) | >= 45 deg | 86.5 deg | 84.4 deg, ff_hot | equaliser_loop |
| Equaliser loop crossover (project) | <= 100 MHz | 1.26 MHz | 2.15 MHz, ff_cold | equaliser_loop |
| Equaliser loop gain and phase at 1 Hz (project) | >= 40 dB, within 20 deg of 0 | 79.5 dB, -0.44 deg | 75.1 dB and -0.50 deg, ss_hot | equaliser_loop |
| Quiescent \|rep_d - d1\|, 2.4 to 3.6 V, -40 to 85 C (project) | <= 5 mV | 0.81 mV at 25 C | 1.50 mV, ff, 85 C | bias_sweep |
| Gate bias still to settle, compression, function and model runs (project) | <= 20 mV | 10.5, 9.0 and 10.5 mV | 16.8 mV, ss_hot, 2.4 V (compression) | compression, function, model |
| Second harmonic after the match (stretch) | <= -30 dBc | -38.9 dBc | -37.1 dBc, ss_hot | compression |
| PAE at 3 dB compression, tt (stretch) | >= 30 % | 30.4 % | | compression |
| Low setting: quiescent battery current, trimmed, 2.4 to 3.6 V, 12 samples (project) | 0.92 to 1.08 mA | | 0.968 to 1.030 mA over 180 runs | trim |
| Low setting: output power at 3 dB compression (project) | >= 4.0 dBm | 10.62 dBm | 9.32 dBm, ss_hot | compression |
| Low setting: DC power at 3 dB compression (project, open) | <= 32 mW at tt | 39.5 mW | | compression |
| Low setting: PAE at 3 dB compression, tt (project, stretch) | >= 12.5 % | 27.1 % | | compression |
| Low setting: peak terminal-pair voltage at saturation, 3.6 V, M1b counted (project) | <= 2.0 V at ff_cold | | 1.708 V, ff_cold | compression |
| Low setting: least Rollett K (project) | > 1 | 13.2 | 7.68, ss_hot | sparam |
| Gates within 20 mV after a setting change while enabled, both ways (project) | <= 5 us | 0.33 us | 0.79 us, ss_cold | startup |
| Driver's quiescent core current, low setting against high (project) | <= 0.55 | 0.504 | 0.505, ff_hot | startup |

The low setting's rows hold at every corner but its DC power at the 3 dB
point, which stays open with four attempts (attempts record, section 8),
so that run ended SIGNOFF OPEN with every other row met. The low
setting's gain expands before it compresses, so its 3 dB point lies near
saturation (counted from its gain at -18 dBm, which is already expanded),
about 2 dB below the high setting's. Its loop, stability and bias rows
(driver and equaliser loops, quiescent |rep_d - d1|) are met at every corner and are in the
datasheet. The three drawn cells also pass their own sign-off (`signoff run
signoff/pa_stack.toml` and the same for pa_ladder and pa_trim_dac): zero DRC
errors in KLayout's deck and Magic's full rules, an LVS match, and one row on
each cell alone. Both stretch rows are met with the board trap. The cases
found outside the sign-off and the parts not built yet are listed in
`signoff/pending`, which every CI run prints.

## 4. Getting started

A fresh machine of this workplace needs two commands. The first runs the main
job, a typical-corner run of the whole amplifier (the function and
compression benches) with the drawn cells extracted, and prints its figures.
The second runs the tests and the whole sign-off of every configuration.

```
make typical
make check
```

Both install Tcl from the distribution where it is missing. ngspice, xschem,
Magic, KLayout, Icarus Verilog, OpenVAF, Yosys, OpenROAD with its stock flow
(under `$FLOW_HOME`), the sky130A kit (under `$PDK_ROOT`, default
`/opt/pdk`) and the `signoff` command come with the machine.

The project needs the `signoff` command, which is the project's sign-off: it
runs the benches at every corner and mismatch sample and holds each figure to
the locked limits, and for each drawn cell it runs DRC, LVS and extraction.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

More targets run work that CI does not, and their results are recorded in
doc/.

| Target | Work |
|---|---|
| `make envelope` | the model bench at tt, then the fitted model on the long GFSK and OFDM records (envelope model records) |
| `make plots` | the datasheet's plots and corner table from a whole sign-off run (run first if there is none), with gnuplot from the distribution and the layout views with `PYTHON_EXE` set to a Python that has the klayout module |
| `make crossings` | the short benches at the crossing corners (verification records) |
| `make long-runs CORNER=tt` | the function bench with 450 cycles and with 2 us of carrier at one corner, then each gate's 2 us mean against the 450-cycle estimate (verification records). The post keeps only the last 340 cycles of the record (97 s and 1.4 GB for 2 us), so five corners fit side by side in 24 GB, each in its own copy of the tree |
| `make bias-step` | a 2 % step of iref under the saturation drive at ss_hot, 2.4 V and at ff_cold, 3.6 V, one after the other (19 CPU-minutes for the two) |
| `make logic`, `make flow` | the control block's testbench and its stock flow, in build/ |

## 5. Repository

The sources are laid out as in the following table.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: pa_driver, pa_stack, pa_ladder, pa_trim_dac, pa_mirror |
| layout/ | Magic Tcl scripts of the drawn cells: pa_stack, pa_ladder, pa_trim_dac |
| spice/ | kelstack_core (the macro), pa_wire_loads (deep n-well junctions and wiring between the cells), pa_offcore (choke, trap, L-match, DC block) |
| rtl/ | kelstack_ctrl, the control block |
| model/ | kelstack_env, the Verilog-A envelope model |
| flow/ | the stock OpenROAD flow's settings, constraints and script for kelstack_ctrl |
| benches/ | ngspice decks, Tcl command benches and the control block's testbench |
| tools/ | measurement procedures (measure.tcl), the carrier decks and parallel ngspice runs (runs.tcl), the C_k calculator (stack_caps.tcl), the finger merger for extracted netlists (merge_fingers.tcl), the envelope fit and records (envelope_fit.tcl, envelope.tcl, envelope_records.tcl) and the datasheet's plots and tables (plots.tcl, corner_table.tcl, layout_png.py) |
| trim/ | production trim procedure (trim.tcl) |
| tests/ | tcltest suites, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | sign-off configurations (kelstack and one for each drawn cell), the locked limits and the pending list |
| crossings/ | the configuration with the crossing corners, run outside CI |
| doc/ | datasheet, design review findings, design failure notes, attempts, verification records, envelope model records, plots and layout views |

## 6. Benches

Each bench prints its figures as `name = value` lines. Every large-signal
bench runs its carrier for 450 cycles or more and prints the gate bias still
to settle. The step between the last two of three 20-cycle means, 150
cycles apart, is taken as one exponential with the slowest time constant of
that gate (400 ns on the driver and g1, 150 ns on g2 to g4), with a floor
of 1 mV, and 2 us runs at every corner check that no gate reads low. The CPU
time of one run of each bench is given in the following table, from
`signoff sim signoff/kelstack.toml BENCH --corner CORNER` on this machine
with the drawn cells extracted (user plus system time, all processes), and
the number of runs of each in a whole sign-off.

| Bench | Corner timed | CPU time of one run | Runs in a sign-off | What it measures |
|---|---|---|---|---|
| function | tt, 3.0 V | 165 s | 31 (24 of them mismatch samples) | kelstack_ctrl in the loop through d_cosim: reset, two trim writes with the clock stopped, power-up from pd in the low setting, a change to the high setting while enabled, then 450 cycles of the 0 dBm drive: output power, stack stress, swings and phases, pd release, ready twice, both codes read back and the gates after the change |
| compression | tt, 3.0 V, both settings | 1062 s (9 simulations of 450 cycles in the high setting and 9 of 750 in the low, about 36 s and 75 s each) | 13 (6 in the low setting) | eight drive levels side by side and one at saturation: 3 dB point, PAE, DC power, H2, the driver's core current, stress (M1b counted), swings and phases |
| model | ss_cold, 3.0 V | 351 s (12 simulations) | 6 (1 with a planted fault) | 12 transistor runs at 2.4, 3.0 and 3.6 V and codes 0, 8 and 15, the model's fit, the fitted model in ngspice, and its 3 dB point against the transistors' |
| trim | ss_cold, 2.4 V, nominal sample | 18 s (one run) | 180 | production trim search in each setting at 3.0 V, 25 C and 1.80 V, then the trimmed and code-8 currents of both |
| powerdown | tt | 6.3 s | 5 | power-down entered from the active state: battery current, ladder and stack apart, tap voltages, M1's drain-gate voltage, stack stress |
| sparam | tt | 6.2 s | 10 (5 in the low setting) | gain at 2.44 GHz by stage and least Rollett K |
| driver_loop | tt | 6.4 s | 10 (5 in the low setting) | driver feedback loop gain through a Tian probe |
| equaliser_loop | tt | 6.8 s | 15 (5 in the low setting, 5 with a planted fault) | equaliser loop gain from 1 Hz through a two-injection probe at the OTA's output (crossover, margin, gain and phase at 1 Hz), and the Miller loop's crossing at the replica's gate |
| equaliser_sweep | ss_cold | 3.9 s | 2 | equaliser offset with d1 forced from 0.4 to 1.1 V |
| startup | tt | 15.4 s | 10 (5 with a planted fault) | supply ramp and pd release, then a change to the low setting and back while enabled: settling of the driver and every gate bias after each, battery current, the driver's core current in each setting |
| bias_sweep | tt | 7.3 s (3 temperatures) | 30 (15 in the low setting) | quiescent Vds of M1 to M4 and rep_d - d1 at 2.4, 3.0 and 3.6 V, each operating point started from the equaliser's dead state |
| bias_step | ss_hot 2.4 V and ff_cold 3.6 V | 1131 s for the two runs | 0 (make bias-step) | a 2 % step of iref after 6000 cycles of the saturation drive: step, overshoot, turns and settling of rep_g, g1 and the other gates |
| logic | none | 1 s | 2 (1 with a planted fault) | Icarus testbench of kelstack_ctrl against its reference model |
| flow | none | 91 s (78 s wall, 2 cores) | 1 | stock OpenROAD flow of kelstack_ctrl on sky130hd: slack at slow and fast, violations |

The function time was measured on the build with the switch gate feeds,
and the compression, trim and startup times on the build with the second
power setting before them; the other benches' times are from the build
before the second setting and were not measured again. The whole `.ci/run`
with an empty HOME took 39.8 minutes on 8 cores on a clean clone of commit
2968684 (301 CPU-minutes, user plus system time of every process, from
`/usr/bin/time -v bash .ci/run`) and 45.1 minutes on a clean clone of
57cdf64, which changes only documents (341 CPU-minutes, from bash's `time`),
against 23.6 minutes before the second setting. The low
setting's compression runs (6 runs of 750 cycles), the second trim search
in each of the 180 trim runs and the setting change in every function run
account for the rise, which leaves CI above the 30 minutes aimed at (on
the pending list).

## 7. Tools

| Tool | Use |
|---|---|
| signoff | sign-off of every configuration in signoff/ |
| ngspice 45 | all simulation, one thread a run, with d_cosim and OSDI |
| xschem | netlists of the leaf schematics |
| Magic 8.3 | layout of the drawn cells from the kit's device generators |
| KLayout (Python module) | layout views for the documents |
| Icarus Verilog 13 | the control block's testbench, and the block in the function bench through d_cosim |
| OpenVAF | compiles the envelope model for ngspice |
| OpenROAD flow scripts, Yosys, OpenROAD | the stock flow of the control block on sky130hd |
| gnuplot | the datasheet's plots (installed by `make plots` where missing) |
| tclsh 8.6 with tcltest and tcllib | benches, trim procedure, fits, calculator, tests |
| sky130A | device models, combined library, sky130_fd_sc_hd cells and Liberty |
