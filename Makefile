# ----------------------------------------------------------------------------
# Makefile  netlists, tests and sign-off of the kelstack amplifier
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := pa_driver pa_stack pa_ladder pa_trim_dac pa_mirror
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG   := signoff/kelstack.toml

.PHONY: all netlists test signoff check typical clean

all: netlists

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
# xschem batch runs that start together can exit 1 with no netlist unless
# each keeps its undo in memory, and every run needs ~/.xschem.

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	    -o $(CURDIR)/build/xschem --netlist_filename $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* to $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	tclsh tests/all.tcl

signoff: netlists
	signoff run $(CONFIG)

check: netlists test signoff

typical: netlists
	signoff sim $(CONFIG) function compression --corner tt

clean:
	rm -rf build
