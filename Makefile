# ----------------------------------------------------------------------------
# Makefile    build, netlist and check the injection-locked clock
# ----------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
PDK       ?= sky130A
XSCHEMRC  := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON    ?= python3
CONFIG    := signoff/injclock.toml

CELLS     := ring vtoi phase_buffer divider pfd charge_pump loop_filter pulse_gen bias
NETLISTS  := $(CELLS:%=build/netlist/%.spice)

.PHONY: all deps netlist loop test signoff clean

all: netlist

# Python packages
deps: build/.deps

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# Leaf netlists
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch | build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

build/netlist:
	mkdir -p $@ $(HOME)/.xschem

# Closed loop at the typical corner
loop: deps netlist
	signoff sim $(CONFIG) loop --corner tt

test: deps netlist
	$(PYTHON) -m pytest -q tests

signoff: deps netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
