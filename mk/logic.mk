# ------------------------------------------------------------------
# logic.mk   sequencer views and their tests
# ------------------------------------------------------------------
LOGIC     := build/logic
KIT_CELLS  = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
KIT_LIB    = $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE  = $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice

.PHONY: logic test-rtl

logic: $(LOGIC)/sequencer.vvp $(LOGIC)/sequencer_gates.spice

# ------------------------------------------------------------------
# Icarus image for the cosim view
# ------------------------------------------------------------------
$(LOGIC)/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------
# Gates view
# ------------------------------------------------------------------
$(LOGIC)/sequencer_cells.lib: scripts/sequencer_cells.txt scripts/filter_liberty.tcl
	@mkdir -p $(LOGIC)
	tclsh scripts/filter_liberty.tcl $(KIT_LIB) $< $@

# abc writes its scratch files under TMPDIR
$(LOGIC)/sequencer_gates.blif: rtl/sequencer.sv scripts/synth_sequencer.ys $(LOGIC)/sequencer_cells.lib
	TMPDIR=/tmp yosys -q -l $(LOGIC)/synth.log -s scripts/synth_sequencer.ys

$(LOGIC)/sequencer_gates.spice: $(LOGIC)/sequencer_gates.blif scripts/gates_to_spice.tcl scripts/sequencer_cells.txt
	tclsh scripts/gates_to_spice.tcl $< $(KIT_SPICE) scripts/sequencer_cells.txt $@

# ------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------
test-rtl: logic
	tclsh tests/rtl/run.tcl
	tclsh tests/logic/logic.test
