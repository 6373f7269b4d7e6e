# ----------------------------------------------------------------------------
# Makefile  netlists, tests and sign-off of the kelstack amplifier
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := pa_driver pa_stack pa_ladder pa_trim_dac pa_mirror
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG   := signoff/kelstack.toml
DRAWN    := signoff/pa_stack.toml signoff/pa_ladder.toml signoff/pa_trim_dac.toml
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS  := pa_stack pa_ladder pa_trim_dac
GDS      := $(LAYOUTS:%=build/layout/%.gds)
PNGS     := $(LAYOUTS:%=doc/layout_%.png)
PYTHON_EXE ?= python3
COSIM    := build/logic/kelstack_ctrl.vvp

.PHONY: all deps plot-deps netlists layout plots test signoff check typical crossings long-runs bias-step logic flow model envelope clean

all: netlists layout

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------
# Tcl comes from the distribution; ngspice, xschem, the sky130A kit and the
# sign-off command come with the machine and can't be installed from here.

deps:
	@command -v tclsh >/dev/null || { apt-get update -qq && apt-get install -y -qq tcl tcllib; }
	@for tool in ngspice xschem magic signoff iverilog vvp yosys openroad klayout openvaf; do \
	    command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; done
	@test -d $(PDK_ROOT)/sky130A || { echo "no sky130A kit under $(PDK_ROOT)"; exit 1; }

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
# xschem batch runs that start together can exit 1 with no netlist unless
# each keeps its undo in memory, and every run needs ~/.xschem.

netlists: deps $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	    -o $(CURDIR)/build/xschem --netlist_filename $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* to $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# Each drawn cell is one Magic Tcl script that writes CELL.gds into the
# folder that it runs in. Magic can leave a partial file behind when a script
# fails, so the old one goes first and an empty result fails.

layout: deps $(GDS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# The fingers of the drawn stack and DAC as multi-finger devices, as in
# their schematics. Finger by finger, a large-signal run takes five times as
# long as on the schematic.
MERGED := build/extracted/pa_stack_merged.spice build/extracted/pa_trim_dac_merged.spice

build/extracted/%_merged.spice: build/layout/%.gds build/xschem/%.spice tools/merge_fingers.tcl
	signoff extract signoff/$*.toml $*
	tclsh tools/merge_fingers.tcl build/extracted/$*.spice $@

# ----------------------------------------------------------------------------
# Datasheet plots, committed with their generators
# ----------------------------------------------------------------------------
# The curves come from the run folders of a whole sign-off of kelstack.toml,
# which this target runs first when there is none. gnuplot comes from the
# distribution.

REPORT := build/signoff/kelstack/report.json
CURVES := doc/plot_compression.png doc/plot_drains.png doc/plot_iq.png doc/plot_model.png doc/plot_loop.png

plots: $(PNGS) $(CURVES) doc/datasheet_corners.rst

plot-deps:
	@command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }

$(REPORT):
	$(MAKE) netlists layout $(MERGED) $(OSDI) $(COSIM)
	signoff run $(CONFIG)

$(CURVES) &: $(REPORT) tools/plots.tcl | plot-deps
	tclsh tools/plots.tcl build/signoff/kelstack/spec doc

doc/datasheet_corners.rst: $(REPORT) tools/corner_table.tcl
	tclsh tools/corner_table.tcl build/signoff/kelstack/spec/values.csv $@ \
	    signoff/kelstack.limits.toml $(CONFIG)

doc/layout_%.png: build/layout/%.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< $@ 480

# ----------------------------------------------------------------------------
# Envelope model
# ----------------------------------------------------------------------------

OSDI := build/model/kelstack_env.osdi

model: $(OSDI)

$(OSDI): model/kelstack_env.va
	@mkdir -p build/model
	openvaf -o $@ $<

# ----------------------------------------------------------------------------
# Long envelope records, outside CI
# ----------------------------------------------------------------------------
# The model bench at tt, then its fitted model on a GFSK and an OFDM record.
# A missed row of the bench is printed and the records still run; a failed
# bench leaves no parameters and fails the records.

MODEL_LOG := build/signoff/kelstack.sim.model/spec/model/tt_vbat_3.0/command.log

envelope: deps netlists layout $(MERGED) $(OSDI)
	@mkdir -p build/envelope
	-signoff sim $(CONFIG) model --corner tt --at vbat=3.0 --samples 0 >build/envelope/model.log 2>&1
	@grep -h '^row ' build/envelope/model.log || true
	tclsh tools/envelope_records.tcl $(MODEL_LOG) build/envelope

# ----------------------------------------------------------------------------
# Control block
# ----------------------------------------------------------------------------
# The testbench and the flow write under build/logic and build/flow; the
# sign-off runs both again in its own folders.

logic: deps
	tclsh benches/logic.tcl

flow: deps
	tclsh benches/flow.tcl

# The function bench runs the block in ngspice's d_cosim, through Icarus,
# under control_cosim, which sets the order and polarity of its lines.
$(COSIM): rtl/kelstack_ctrl.sv benches/control_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -s control_cosim -o $@ $^

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: deps
	tclsh tests/all.tcl

# Every configuration runs, and the target fails after the last one if any
# of them failed.
signoff: deps netlists layout $(MERGED) $(OSDI) $(COSIM)
	@status=0; for config in $(DRAWN) $(CONFIG); do \
	    signoff run $$config || status=1; done; exit $$status

check: test signoff

typical: deps netlists layout $(MERGED) $(OSDI) $(COSIM)
	signoff sim $(CONFIG) function compression --corner tt --samples 0

# ----------------------------------------------------------------------------
# Crossings, outside CI
# ----------------------------------------------------------------------------
# The shortest bench of each block at each crossing corner; the trim bench
# runs its nominal sample only. Every row line is kept in build/crossings.

CROSSINGS       := ss_cold_high_rails ff_hot_low_rails ss_hot_passives_low \
                   ss_cold_passives_low ff_cold_passives_high ff_hot_passives_high
CROSS_BENCHES   := driver_loop equaliser_loop equaliser_sweep sparam startup powerdown bias_sweep trim

crossings: deps netlists layout $(MERGED) $(COSIM)
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSS_BENCHES); do \
	    log=build/crossings/$$corner.$$bench.log; \
	    signoff sim crossings/kelstack_crossings.toml $$bench --corner $$corner --samples 0 >$$log 2>&1 \
	        || echo "$$corner $$bench: signoff sim exited non-zero (a missed row or a failed run), see $$log"; \
	    grep -h '^row ' $$log | sed "s/^/$$corner $$bench: /"; \
	done; done | tee build/crossings/rows.txt

# ----------------------------------------------------------------------------
# 2 us carrier against the CI carrier, outside CI
# ----------------------------------------------------------------------------
# The function bench at 3.0 V with its own 450 cycles and with 4880 cycles
# (2 us) of carrier, nominal sample, at one corner (CORNER=tt by default),
# then each gate's 2 us mean against the 450-cycle estimate.

CORNER ?= tt
LONG_RUNS := build/signoff/kelstack.sim.function/spec/function/$(CORNER)_cycles

long-runs: deps netlists layout $(MERGED) $(COSIM)
	@mkdir -p build/long_runs
	signoff sim $(CONFIG) function --corner $(CORNER) --at vbat=3.0 --at cycles=450,4880 \
	    --samples 0 >build/long_runs/$(CORNER).log 2>&1
	@grep -h '^function ' build/long_runs/$(CORNER).log
	tclsh benches/long_runs.tcl $(LONG_RUNS)_450.0_vbat_3.0 $(LONG_RUNS)_4880.0_vbat_3.0 \
	    | tee build/long_runs/$(CORNER).gates.txt

# ----------------------------------------------------------------------------
# Bias step under a saturated carrier, outside CI
# ----------------------------------------------------------------------------
# iref steps up by 2 % after 6000 cycles of carrier and the gate biases run
# 3000 cycles more, at the slow hot corner on 2.4 V and the fast cold corner
# on 3.6 V. Each entry is corner:battery:drive, the drive being the
# compression bench's saturation drive there (3 dB beyond its compression
# drive); rerun that bench and update them after a change to the stack or
# the match. Each run keeps its own folder, since a second run of a bench
# in the same folder empties the first.

BIAS_STEPS := ss_hot:2.4:-2.02 ff_cold:3.6:-0.19

bias-step: deps netlists layout $(MERGED)
	@mkdir -p build/bias_step
	@status=0; for point in $(BIAS_STEPS); do \
	    corner=$${point%%:*}; rest=$${point#*:}; battery=$${rest%%:*}; drive=$${rest#*:}; \
	    log=build/bias_step/$$corner.log; \
	    signoff sim crossings/kelstack_crossings.toml bias_step --corner $$corner --samples 0 \
	        --at vbat=$$battery --at drive_dbm=$$drive --out build/bias_step/$$corner >$$log 2>&1 \
	        || { echo "$$corner: signoff sim exited non-zero, see $$log"; status=1; }; \
	    grep -h '^bias_step ' $$log; \
	done; exit $$status

clean:
	rm -rf build
