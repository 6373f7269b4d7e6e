# ----------------------------------------------------------------------------
# Makefile  netlists, tests and sign-off of the kelstack amplifier
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := pa_driver pa_stack pa_ladder pa_trim_dac pa_mirror
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG   := signoff/kelstack.toml

.PHONY: all deps netlists test signoff check typical clean

all: netlists

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------
# Tcl comes from the distribution; ngspice, xschem, the sky130A kit and the
# sign-off command come with the machine and can't be installed from here.

deps:
	@command -v tclsh >/dev/null || { apt-get update -qq && apt-get install -y -qq tcl tcllib; }
	@for tool in ngspice xschem signoff; do \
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
# Tests and sign-off
# ----------------------------------------------------------------------------

test: deps
	tclsh tests/all.tcl

signoff: deps netlists
	signoff run $(CONFIG)

check: test signoff

typical: deps netlists
	signoff sim $(CONFIG) function compression --corner tt

clean:
	rm -rf build
