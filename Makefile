# ------------------------------------------------------------------
# Makefile   netlists, logic views, tests and sign-off
# ------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS    := lo_chain mixer_core tia trim_dac comparator bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist logic test test-meas test-rtl signoff clean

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

clean:
	rm -rf build
