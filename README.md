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

SCHEMATIC_TABLE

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

Each bench prints its figures as `name = value` lines. The CPU time of one run
of each bench at the typical corner is given in the following table, from
`signoff sim signoff/kelstack.toml BENCH --corner tt` on this machine
(user plus system time, all processes).

| Bench | Runs at tt | CPU time | What it measures |
|---|---|---|---|
| function | 2 | 15.7 s | power-up from pd, then 40 cycles of the 0 dBm drive: output power and stack stress |
| compression | 3 (9 simulations each) | 76.4 s | eight drive levels side by side and one at saturation: 3 dB point, PAE, DC power, H2, stress, swings |
| trim | 36 (12 samples at 3 battery levels) | 216.1 s | production trim search at 3.0 V, 25 C and 1.80 V, then the trimmed and code-8 currents |
| powerdown | 1 | 2.2 s | battery current, ladder and stack apart, and stack stress in power-down |
| sparam | 1 | 2.1 s | gain at 2.44 GHz and least Rollett K |
| driver_loop | 1 | 1.9 s | driver feedback loop gain through a Tian probe |
| mirror_loop | 1 | 1.9 s | replica loop gain through a two-injection probe |
| startup | 1 | 4.8 s | supply ramp and pd release: bias settling |
| bias_sweep | 3 (one a temperature) | 3.1 s | quiescent Vds of M1 to M4 from 2.4 to 3.6 V |

A whole `signoff run` runs each bench at the corners and conditions of its
rows, about 240 simulations in all.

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
