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

.PHONY: all deps netlist layout loop logic flow model parameters ratios crossings tuning phase_noise plots sweep_injection mismatch test signoff clean

# HOME check
# xschem keeps its settings in $HOME/.xschem and pip its cache under HOME,
# so every goal but clean and flow stops at once without a writable HOME,
# before anything is written outside the project.
HOME_FREE := clean flow
HOME_OK   := $(shell [ -n '$(HOME)' ] && [ -d '$(HOME)' ] && [ -w '$(HOME)' ] && echo yes)

ifneq ($(filter-out $(HOME_FREE),$(or $(MAKECMDGOALS),all)),)
ifneq ($(HOME_OK),yes)
$(error HOME must be set to a writable folder, because xschem keeps its settings in HOME/.xschem)
endif
endif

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

# One bench at the typical corner. signoff sim runs in the background while
# the bench's own prints are followed, because it reports only at its end.
# A missed row ends the target with one line naming it.
define bench
	@rm -rf build/$(1) && mkdir -p build/$(1)
	@echo "$(1): $(2) of one core; the bench's prints follow"
	@signoff sim $(CONFIG) $(1) $(3) --out build/$(1) > build/$(1).log 2>&1 & sim=$$!; \
	while kill -0 $$sim 2>/dev/null && ! ls build/$(1)/spec/$(1)/*/command.log >/dev/null 2>&1; do \
	    sleep 2; \
	done; \
	log=$$(ls build/$(1)/spec/$(1)/*/command.log 2>/dev/null | head -n 1); \
	[ -n "$$log" ] && tail --pid=$$sim -n +1 -f "$$log"; \
	wait $$sim; status=$$?; \
	cat build/$(1).log; \
	if [ $$status -ne 0 ]; then \
	    missed=$$(awk -F'|' '$$9 ~ /missed/ && $$9 !~ /stretch/ {for (i = 2; i <= 5; i++) gsub(/^ +| +$$/, "", $$i); print $$2 " (" $$4 " " $$5 " against " $$3 ")"}' build/$(1)/spec/table.md 2>/dev/null); \
	    if [ -n "$$missed" ]; then echo "$$missed" | sed 's/^/$(1): row missed: /'; \
	    else echo "$(1): the bench failed, see build/$(1).log"; fi; \
	    exit 1; \
	fi
endef

# Closed loop at the typical corner
loop: deps netlist layout
	$(call bench,loop,about 17 minutes,--corner tt)

# Logic bench and phase-domain model at the typical corner
logic: deps netlist layout
	$(call bench,logic,about a minute,)

model: deps netlist layout
	$(call bench,model,about 5 minutes,--corner tt)

# Logic through the stock OpenROAD flow, work folder build/flow
flow:
	$(PYTHON) benches/flow.py

# Fitted model parameters, the logic bench's inputs (tests/cases)
CORNERS := tt ss ff

parameters: deps netlist layout
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) fit --corner $$corner --out build/parameters/$$corner || exit 1; \
	    cp build/parameters/$$corner/spec/fit/*/parameters.json tests/cases/parameters_$$corner.json || exit 1; \
	done

# Loop at N = 6, 7 and 8, outside CI (make -k -j2 ratios runs two at once)
RATIO_RUNS := 6-tt 7-tt 8-tt 6-ss 7-ss 8-ss 6-ff 7-ff 8-ff

ratios: $(RATIO_RUNS:%=ratio-%)

.PHONY: $(RATIO_RUNS:%=ratio-%)
$(RATIO_RUNS:%=ratio-%): ratio-%: deps netlist layout
	mkdir -p build/ratios
	INJCLOCK_RATIO=$(word 1,$(subst -, ,$*)) signoff sim $(CONFIG) ratios \
	    --corner $(word 2,$(subst -, ,$*)) --out build/ratios/$* \
	    > build/ratios/$*.log 2>&1; status=$$?; cat build/ratios/$*.log; exit $$status

# Block benches at the crossings of the corners, outside CI
crossings: deps netlist layout
	$(PYTHON) benches/crossings.py

# Merged fingers against separate ones under the kit's mismatch, outside CI
mismatch: deps
	$(PYTHON) benches/mismatch.py build/mismatch

# Tuning curves of the extracted ring at three corners, outside CI
tuning: deps netlist layout
	$(PYTHON) doc/plots/tuning_curves.py

# Phase noise by source at tt, from its own noise run
phase_noise: deps netlist layout
	$(PYTHON) doc/plots/phase_noise.py

plots: tuning phase_noise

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
