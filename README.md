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
phase. A replica mirror with a 4-bit trim DAC sets the quiescent current from
a 10 uA reference. The choke and the low-pass L-match (Q = 12 each) are board
parts outside the drawn core. The stack, the ladder and the DAC are drawn in
Magic and signed off extracted.

## 1. Block diagram

The signal path and the bias paths are shown below.

```
             vdd (1.8 V)                          vbat (2.4-3.6 V)
              |                                     |          |
 rf_in --C--[pa_driver]--C--+--> g1    [pa_ladder]--+        choke (Q 12, board)
 (50 ohm)     | Rf   pd     |           keeper 2.4 Mohm          |
                            |           active /30 --x-- pd      +-- rf_drain --[L-match, Q 12]-- 50 ohm
                            |           | g2 g3 g4               |
                            |           v  v  v                  |
 iref --[pa_trim_dac]--[pa_mirror]--Rfeed--+  [pa_stack: M1..M4, C2..C4, replica of M1]
          trim[3:0]   pd        rep_g, rep_d, tap2     M2..M4: p-well on source,
                                                        deep n-well --20k-- own drain
```

## 2. Results

The figures below come from ngspice simulations of the whole amplifier with
pa_stack, pa_ladder and pa_trim_dac extracted from their Magic layouts
(capacitance only, fingers merged into multi-finger devices) and pa_driver
and pa_mirror as xschem schematics with estimated wiring. They come from one
whole sign-off run of `make check` (`signoff run signoff/kelstack.toml`,
spec/values.csv in its output). The sign-off tool labels every row of that
run "on the schematic", because two of the five cells stay schematics; the
netlist it simulated holds the three extracted cells.

The main figures are listed in the following table, at the typical corner
(tt, 1.80 V, 25 C, 3.0 V unless the row says otherwise) and at the worst of
the corners that each row is run at.

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| Output power at 3 dB compression | >= 9.5 dBm | 12.13 dBm | 11.29 dBm, ss_hot | compression |
| Output power at 3 dB compression, 2.4 V | >= 6.0 dBm at ss_hot | | 7.43 dBm, ss_hot | compression |
| PAE at 3 dB compression | >= 20 % | 28.0 % | 22.1 %, ff_hot | compression |
| DC power at 3 dB compression | <= 80 mW at tt | 56.9 mW | | compression |
| Peak terminal-pair voltage at saturation, 3.6 V | <= 2.0 V at ff_cold | | 1.93 V, ff_cold | compression |
| M1's drain-gate peak at saturation, within the row above | | 1.28 V (3.0 V) | 1.33 V, ff_cold, 3.6 V | compression |
| Second harmonic after the match (stretch) | <= -30 dBc | -26.6 dBc | -23.8 dBc, ss_hot (missed) | compression |
| PAE at 3 dB compression, tt (stretch) | >= 30 % | 28.0 % (missed) | | compression |
| Swing spread of M1 to M4 at saturation (report) | | 25.6 % | 51.2 %, ff_hot | compression |
| Vds phase spread of M1 to M4 at saturation (project) | <= 40 deg | 23.2 deg | 29.9 deg, ss_hot | compression |
| Gate bias still to settle, compression runs (project) | <= 20 mV | 2.4 mV | 4.4 mV, ss_hot | compression |
| Output power at 0 dBm drive, from power-down | >= 9.5 dBm | 12.46 dBm | 11.38 dBm, ss_hot | function |
| Peak terminal-pair voltage at the 0 dBm rated drive, 3.6 V (project) | <= 2.0 V | 1.78 V | 1.93 V, ff_cold | function |
| The same over 12 mismatch samples (project) | <= 2.0 V | | 1.94 V, ff_cold, sample 6 | function |
| Sigma of the swing spread over 12 samples (report) | | 0.35 % | | function |
| Gate bias still to settle, function runs (project) | <= 20 mV | 2.7 mV | 5.1 mV, ss_hot | function |
| Quiescent battery current, trimmed, 2.4 to 3.6 V, 12 samples | 1.84 to 2.16 mA | | 1.895 to 2.182 mA; 2.182 mA at ff_hot, 3.6 V (missed) | trim |
| Quiescent battery current at code 8, untrimmed (report) | | | 1.861 to 2.336 mA | trim |
| Sigma/mean of the untrimmed current (report) | | 4.2 % | | trim |
| Power-down battery current, 3.6 V | <= 5 uA at ff_hot | | 1.61 uA, ff_hot | powerdown |
| Peak terminal-pair voltage from power-down entry, 3.6 V (project) | <= 2.0 V | 1.37 V | 1.53 V, ff_hot | powerdown |
| Small-signal gain at 2.44 GHz | >= 12 dB | 17.8 dB | 13.6 dB, ss_hot | sparam |
| Least Rollett K, 0.1 to 10 GHz | > 1 | 14.8 | 11.9, ss_cold | sparam |
| Driver loop phase margin | >= 45 deg | 93.7 deg | 90.0 deg, ss_cold | driver_loop |
| Mirror loop phase margin (project) | >= 45 deg | 74.2 deg | 72.3 deg, ff_cold | mirror_loop |
| Driver and g1 settling after pd release | <= 5 us | 0.26 us | 0.28 us, ss_hot | startup |
| Every gate bias within 20 mV after pd release (project) | <= 5 us | 0.32 us | 0.41 us, ss_hot | startup |
| Largest quiescent Vds error from vbat/4, -40 to 85 C (project) | <= 25 % | 24.2 % | | bias_sweep |

The three drawn cells also pass their own sign-off (`signoff run
signoff/pa_stack.toml` and the same for pa_ladder and pa_trim_dac): zero DRC
errors in KLayout's deck and Magic's full rules, an LVS match, and one row on
each cell alone (replica current ratio 10.00, tap2 settling under 0.22 us,
DAC step 3.96 to 3.98 %).

The rows that the specification marks as extracted are compared with the
same design simulated from its schematics in the following table. The
schematic figures come from one whole sign-off run of the same sources with
every cell a schematic, the wiring of the stack estimated in pa_wire_loads
(30 fF on d1 to d3, 60 fF on rf_drain, 10 fF on each deep n-well) and the
drawn well areas; the extracted ones from the run above.

| Row | Schematic | Extracted | Change |
|---|---|---|---|
| pout_3db, worst (ss_hot) | 11.52 dBm | 11.29 dBm | -0.23 dB |
| pout_3db, tt | 12.22 dBm | 12.13 dBm | -0.09 dB |
| pout_3db_low_battery (ss_hot, 2.4 V) | 7.74 dBm | 7.43 dBm | -0.31 dB |
| pae_3db, worst (ff_hot) | 21.8 % | 22.1 % | +0.2 points |
| pae_3db_typical (tt, stretch) | 28.9 % | 28.0 % | -0.9 points |
| vpeak_sat (ff_cold, 3.6 V) | 1.953 V | 1.929 V | -0.024 V |
| h2_3db, worst (ss_hot, stretch) | -23.0 dBc | -23.8 dBc | -0.9 dB |
| h2_3db, tt (stretch) | -25.5 dBc | -26.6 dBc | -1.1 dB |

The extracted stack carries far more capacitance on d1 to d3 (330 to
430 fF) than the estimate, which costs 1.9 dB of small-signal gain at ss_hot
(15.5 against 13.6 dB) and a little output power. The schematic run misses
one project row, the gate bias still settling at ff_cold, 3.6 V in the
function bench (34 mV on g4 by the settling estimate, which reads its last
two steps as a drift that speeds up); the extracted run reads 1.1 mV there.
It gives no trimmed-current figure, because 2 of its 12 trim samples at tt
stopped at the pd release (design failure notes, section 17).

The rows still missed, and the parts not yet built, are listed with their
figures in `signoff/pending`, which every CI run prints.

## 3. Getting started

A fresh machine of this workplace needs two commands. The first runs the main
job, a typical-corner run of the whole amplifier (the function and
compression benches) with the drawn cells extracted, and prints its figures.
The second runs the tests and the whole sign-off of every configuration.

```
make typical
make check
```

Both install Tcl from the distribution where it is missing. ngspice, xschem,
Magic, the sky130A kit (under `$PDK_ROOT`, default `/opt/pdk`) and the
`signoff` command come with the machine.

The project needs the `signoff` command, which is the project's sign-off: it
runs the benches at every corner and mismatch sample and holds each figure to
the locked limits, and for each drawn cell it runs DRC, LVS and extraction.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

Three more targets run work that CI does not: `make crossings` (the short
benches at the crossing corners), `make long-runs CORNER=tt` (the 2 us
carrier against the CI carrier) and `make plots` (the layout views in doc/,
with `PYTHON_EXE` set to a Python that has the klayout module).

## 4. Repository

The sources are laid out as in the following table.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: pa_driver, pa_stack, pa_ladder, pa_trim_dac, pa_mirror |
| layout/ | Magic Tcl scripts of the drawn cells: pa_stack, pa_ladder, pa_trim_dac |
| spice/ | kelstack_core (the macro), pa_wire_loads (deep n-well junctions and wiring between the cells), pa_offcore (choke, L-match, DC block) |
| benches/ | ngspice decks and Tcl command benches, one per figure group, and one deck for each drawn cell alone |
| tools/ | measurement procedures (measure.tcl), the C_k calculator (stack_caps.tcl), the finger merger for extracted netlists (merge_fingers.tcl) and the layout views (layout_png.py) |
| trim/ | production trim procedure (trim.tcl) |
| tests/ | tcltest suites, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | sign-off configurations (kelstack and one for each drawn cell), the locked limits and the pending list |
| crossings/ | the configuration with the crossing corners, run outside CI |
| doc/ | design review findings, design failure notes, attempts, records of the runs outside CI, layout views |

## 5. Benches

Each bench prints its figures as `name = value` lines. Every large-signal
bench runs its carrier for 450 cycles and prints the gate bias still to
settle, estimated from three 20-cycle means 150 cycles apart. The CPU time of
one run of each bench is given in the following table, from
`signoff sim signoff/kelstack.toml BENCH --corner CORNER` on this machine
with the drawn cells extracted (user plus system time, all processes), and
the number of runs of each in a whole sign-off.

| Bench | Corner timed | CPU time of one run | Runs in a sign-off | What it measures |
|---|---|---|---|---|
| function | ss_cold, 3.0 V | 84 s | 31 (24 of them mismatch samples) | power-up from pd, 2 us of bias settling, then 450 cycles of the 0 dBm drive: output power, stack stress, swings and phases |
| compression | ss_cold, 3.0 V | 277 s (9 simulations, 31 s each) | 7 | eight drive levels side by side and one at saturation: 3 dB point, PAE, DC power, H2, stress, swings and phases |
| trim | tt, 3 batteries, 12 samples | 271 s (36 runs) | 180 | production trim search at 3.0 V, 25 C and 1.80 V, then the trimmed and code-8 currents |
| powerdown | tt | 6.3 s | 5 | power-down entered from the active state: battery current, ladder and stack apart, tap voltages, M1's drain-gate voltage, stack stress |
| sparam | tt | 6.2 s | 5 | gain at 2.44 GHz by stage and least Rollett K |
| driver_loop | tt | 6.4 s | 5 | driver feedback loop gain through a Tian probe |
| mirror_loop | tt | 6.5 s | 10 (5 with a planted fault) | replica loop gain through a two-injection probe |
| startup | tt | 9.4 s | 5 | supply ramp and pd release: settling of the driver and every gate bias |
| bias_sweep | tt | 7.1 s (3 temperatures) | 3 | quiescent Vds of M1 to M4 from 2.4 to 3.6 V |

A whole `signoff run signoff/kelstack.toml` took 12.5 minutes on 8 cores
(96 CPU-minutes); the three drawn cells' own configurations take under a
minute together.

## 6. Tools

| Tool | Use |
|---|---|
| signoff | sign-off of every configuration in signoff/ |
| ngspice 45 | all simulation, one thread a run |
| xschem | netlists of the leaf schematics |
| Magic 8.3 | layout of the drawn cells from the kit's device generators |
| KLayout (Python module) | layout views for the documents |
| tclsh 8.6 with tcltest | benches, trim procedure, calculator, tests |
| sky130A | device models, combined library |
