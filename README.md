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

RESULTS_TABLE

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

BENCH_TABLE

## 6. Tools

| Tool | Use |
|---|---|
| signoff | sign-off of every configuration in signoff/ |
| ngspice 45 | all simulation, one thread a run |
| xschem | netlists of the leaf schematics |
| tclsh 8.6 with tcltest | benches, trim procedure, calculator, tests |
| sky130A | device models, combined library |
