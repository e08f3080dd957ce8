# ------------------------------------------------------------------
# Makefile   netlists, logic views, tests and sign-off
# ------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
export PDK_ROOT PDK

CELLS    := lo_rail lo_chain mixer_core tia trim_dac comparator bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
SIGNOFFS := $(CONFIGS:signoff/%.toml=signoff-%)

MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUTS  := build/layout/mixer_core.gds

.PHONY: all netlist logic layout test test-meas test-rtl signoff $(SIGNOFFS) minutes crossings records compression characteristics clean

all: netlist logic

# ------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------
netlist: $(NETLISTS)

# HOME may be empty in CI, and xschem then exits 1 without a netlist
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; exit 1; }

# ------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------
layout: $(LAYOUTS)

# Magic exits 0 even when the script stops, so the GDS is checked too
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/$*.log 2>&1 </dev/null
	@test -s $@ || { echo "magic wrote no $@, see build/layout/$*.log"; exit 1; }

# ------------------------------------------------------------------
# Sequencer views
# ------------------------------------------------------------------
include mk/logic.mk

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------
# The tests take a core or two, so they run beside the sign-off, each
# target's output printed whole when it ends.
test:
	$(MAKE) -j3 --output-sync=target test-meas test-rtl signoff

test-meas:
	tclsh tests/run_meas.tcl

# Only a last line SIGNOFF PASS is signed off; OPEN leaves pending rows.
# The configurations run side by side, so the cores left idle by the
# drawn core's short run go to the channel's benches. Each one runs to
# its end even when another fails, the bench minutes are printed after a
# failed run too, and the target then fails.
signoff: all layout
	@rm -rf build/status
	@mkdir -p build/status
	@$(MAKE) --no-print-directory -j --output-sync=target $(SIGNOFFS)
	@status=0; \
	tclsh scripts/bench_minutes.tcl build/signoff || status=1; \
	for config in $(SIGNOFFS:signoff-%=%); do \
	    test "$$(cat build/status/$$config 2>/dev/null)" = 0 || { echo "signoff: $$config did not pass"; status=1; }; \
	done; \
	exit $$status

# the exit status is kept for the target above, which reads it
$(SIGNOFFS): signoff-%:
	@echo "signoff run signoff/$*.toml"
	@signoff run signoff/$*.toml; echo $$? >build/status/$*

# ------------------------------------------------------------------
# Records kept in doc/, outside CI
# ------------------------------------------------------------------
crossings: all layout
	tclsh scripts/records.tcl crossings doc/crossings.rst
	tclsh scripts/records.tcl duty doc/duty.rst

records: all layout
	tclsh scripts/records.tcl ramp doc/vdd_ramp.rst

compression: all layout
	tclsh scripts/compression.tcl doc/compression.rst

# the datasheet's table from the last make signoff, RUN naming that run
characteristics:
	@test -n "$(RUN)" || { echo "characteristics: give RUN, the name of the signoff run"; exit 1; }
	python3 scripts/characteristics.py build/signoff/pickup_mixer/spec/values.csv "$(RUN)" doc/characteristics.rst

clean:
	rm -rf build
