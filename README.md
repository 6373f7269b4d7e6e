# kelstack

kelstack is a 2.44 GHz power amplifier hard macro in SKY130 for a wireless
microcontroller. A self-biased CMOS inverter on the 1.8 V core rail drives the
bottom gate of a four-high stack of nfet_01v8 that runs straight from the
battery (2.4 to 3.6 V). The upper gates are biased by a res_high_po ladder that
tracks the battery, and each carries a cap_mim_m3_1 capacitor sized by the
stacking equation with gate-drain capacitance, so that the four drain swings
divide the output evenly and add in phase. A replica mirror with a 4-bit trim
DAC sets the quiescent current from a 10 uA reference. The choke and the
low-pass L-match (Q = 12 each) are board parts outside the drawn core.

## 1. Block diagram

The signal path and the bias paths are shown below.

```
             vdd (1.8 V)                          vbat (2.4-3.6 V)
              |                                     |          |
 rf_in --C--[pa_driver]--C--+--> g1    [pa_ladder]--+        choke (Q 12, board)
 (50 ohm)     | Rf   pd     |           | g2 g3 g4             |
                            |           v  v  v                +-- rf_drain --[L-match, Q 12]-- 50 ohm
 iref --[pa_trim_dac]--[pa_mirror]--Rfeed--+  [pa_stack: M1..M4, C2..C4, replica of M1]
          trim[3:0]   pd        rep_g, rep_d, tap2
```

## 2. Results

The figures below come from ngspice simulations of the schematics (xschem
netlists with estimated wire loads and deep n-well junctions), not from a
drawn layout. Each names the `signoff sim` run that made it.

The main figures are listed in the following table, at the typical corner
(tt, 1.80 V, 25 C, 3.0 V unless the row says otherwise) and at the worst of
the corners that each row is run at. They come from the whole sign-off run
of `make check` (`signoff run signoff/kelstack.toml`, spec/values.csv in its
output), except the two tt figures marked with an asterisk, which come from
`signoff sim signoff/kelstack.toml compression --corner tt`, since the row
itself runs only at its named corner.

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| Output power at 0 dBm drive, from power-down | >= 9.5 dBm | 11.22 dBm | 8.12 dBm, ss_hot (missed) | function |
| Output power at 3 dB compression | >= 9.5 dBm | 11.02 dBm | 8.36 dBm, ss_hot (missed) | compression |
| Output power at 3 dB compression, 2.4 V | >= 6.0 dBm at ss_hot | 7.85 dBm * | 5.31 dBm, ss_hot (missed) | compression |
| PAE at 3 dB compression | >= 20 % | 26.9 % | 17.5 %, ss_hot (missed) | compression |
| DC power at 3 dB compression | <= 80 mW at tt | 44.7 mW | | compression |
| Peak terminal-pair voltage at saturation, 3.6 V | <= 2.0 V at ff_cold | 1.64 V * | 1.92 V, ff_cold | compression |
| Peak terminal-pair voltage at the 0 dBm rated drive, 3.6 V | <= 2.0 V | 1.61 V | 1.90 V, ff_cold | function |
| Second harmonic after the match (stretch) | <= -30 dBc | -22.8 dBc | -20.5 dBc, ss_hot | compression |
| Swing spread of M1 to M4 at saturation (report) | | 31.3 % | 52.0 %, ss_hot | compression |
| Quiescent battery current, trimmed, 2.4 to 3.6 V, 12 samples | 1.84 to 2.16 mA | 1.927 to 2.042 mA | 1.895 mA, ss_cold | trim |
| Quiescent battery current at code 8, untrimmed (report) | | 2.006 to 2.305 mA | 1.960 to 2.352 mA | trim |
| Sigma/mean of the untrimmed current (report) | | 3.3 % | | trim |
| Power-down battery current, 3.6 V | <= 5 uA at ff_hot | | 1.66 uA, ff_hot | powerdown |
| Peak terminal-pair voltage in power-down, 3.6 V | <= 2.0 V | 1.51 V | 1.51 V, ss_cold | powerdown |
| Small-signal gain at 2.44 GHz | >= 12 dB | 15.3 dB | 9.9 dB, ss_hot (missed) | sparam |
| Least Rollett K, 0.1 to 10 GHz | > 1 | 16.0 | 2.37, ss_hot | sparam |
| Driver loop phase margin | >= 45 deg | 93.7 deg | 88.7 deg, ss_cold | driver_loop |
| Mirror loop phase margin | >= 45 deg | 73.7 deg | 71.9 deg, ff_cold | mirror_loop |
| Bias settling after pd release | <= 5 us | 1.94 us | 3.32 us, ss_hot | startup |
| Largest quiescent Vds error from vbat/4, -40 to 85 C | <= 25 % | 24.2 % | | bias_sweep |

The rows still missed, and the parts not yet built, are listed with their
figures in `signoff/pending`, which every CI run prints.

## 3. Getting started

A fresh machine of this workplace needs two commands. The first runs the main
job, a typical-corner run of the whole amplifier (the function and
compression benches), and prints its figures. The second runs the tests and
the whole sign-off.

```
make typical
make check
```

Both install Tcl from the distribution where it is missing. ngspice, xschem,
the sky130A kit (under `$PDK_ROOT`, default `/opt/pdk`) and the `signoff`
command come with the machine.

The project needs the `signoff` command, which is the project's sign-off: it
runs the benches at every corner and mismatch sample and holds each figure to
the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

## 4. Repository

The sources are laid out as in the following table.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: pa_driver, pa_stack, pa_ladder, pa_trim_dac, pa_mirror |
| spice/ | kelstack_core (the macro), pa_wire_loads (wiring and junction estimates), pa_offcore (choke, L-match, DC block) |
| benches/ | ngspice decks and Tcl command benches, one per figure group |
| tools/ | measurement procedures (measure.tcl) and the C_k calculator (stack_caps.tcl) |
| trim/ | production trim procedure (trim.tcl) |
| tests/ | tcltest suites, with their inputs in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review findings and design failure notes |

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
| tclsh 8.6 with tcltest | benches, trim procedure, calculator, tests |
| sky130A | device models, combined library |
