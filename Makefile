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

.PHONY: all deps netlist layout loop logic model parameters crossings sweep_injection test signoff clean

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

# Drawn ring, from the Magic script
MAGICRC   := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/ring.gds

build/layout/ring.gds: layout/ring.tcl
	mkdir -p build/layout
	rm -f $@
	RING_LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl > build/layout/magic.log 2>&1 \
	    || { cat build/layout/magic.log; exit 1; }
	@test -s $@ || { cat build/layout/magic.log; echo "no $@"; exit 1; }

# Closed loop at the typical corner
loop: deps netlist layout
	signoff sim $(CONFIG) loop --corner tt

# Logic bench and phase-domain model at the typical corner
logic: deps netlist layout
	signoff sim $(CONFIG) logic

model: deps netlist layout
	signoff sim $(CONFIG) model --corner tt

# Fitted model parameters, the logic bench's inputs (tests/cases)
CORNERS := tt ss ff

parameters: deps netlist layout
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) fit --corner $$corner --out build/parameters/$$corner || exit 1; \
	    cp build/parameters/$$corner/spec/fit/*/parameters.json tests/cases/parameters_$$corner.json || exit 1; \
	done

# Block benches at the crossings of the corners, outside CI
crossings: deps netlist layout
	$(PYTHON) benches/crossings.py

test: deps netlist layout
	$(PYTHON) -m pytest -q tests

signoff: deps netlist layout
	signoff run $(CONFIG)
	signoff run signoff/ring.toml

clean:
	rm -rf build

# Pulse width and injection switch sweep, outside CI
sweep_injection: deps netlist layout
	$(PYTHON) benches/injection_sweep.py $(POINTS)
