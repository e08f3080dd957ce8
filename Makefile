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

.PHONY: all netlist logic layout test test-meas test-rtl signoff $(SIGNOFFS) minutes crossings records compression band868 characteristics plots plots-draw clean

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
# The configurations run side by side, each one to its end even when
# another fails, the bench minutes are printed after a failed run too,
# and the target then fails.
#
# By default signoff gives each configuration every core, so the two
# configurations and the tests asked for up to 18 at once on 8 cores and
# every run's minutes grew. The drawn core's configuration takes one core
# (13.1 minutes and 13.1 CPU minutes on a shared machine, signoff run -j 1
# signoff/mixer_core.toml after commit 2eb863f; its runs in the
# clean-clone CI run of commit f9eefad still went two at a time), and
# the channel's takes them all and one more (below), so no core idles
# once the drawn core is done.
SIGNOFF_JOBS_mixer_core := 1
#
# signoff runs a configuration's planted faults side by side, each with
# its share of the jobs rounded down: with 8 jobs each of the channel's
# three faults ran -j 2, and tia_narrow_rf took 7.5 minutes for the model
# bench's three corners, two at a time (clean-clone CI run of commit
# f9eefad). With one job more than there are cores, each fault runs -j 3
# on 8 cores (run.log.cmd of each fault, signoff run --only faults -j 9),
# so the three corners run at once. The extra job costs the benches
# before it little, since they keep every core busy either way.
SIGNOFF_JOBS_pickup_mixer := $(shell expr $$(nproc) + 1)
#
# The crossings take one job: their one gain run and the short loop
# benches after it end well before the channel's configuration.
SIGNOFF_JOBS_crossings := 1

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
	@echo "signoff run$(SIGNOFF_JOBS_$*:%= -j %) signoff/$*.toml"
	@signoff run$(SIGNOFF_JOBS_$*:%= -j %) signoff/$*.toml; echo $$? >build/status/$*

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

# the whole wake-up and three mismatch draws with the LO at 868.3 MHz
band868: all layout
	tclsh scripts/band868.tcl doc/band868.rst

# the datasheet's table from the last make signoff, RUN naming that run
characteristics:
	@test -n "$(RUN)" || { echo "characteristics: give RUN, the name of the signoff run"; exit 1; }
	python3 scripts/characteristics.py build/signoff/pickup_mixer/spec "$(RUN)" doc/characteristics.rst

# ------------------------------------------------------------------
# Datasheet plots, outside CI
# ------------------------------------------------------------------
PLOTS      := build/plots
PLOTS_JOBS := $(or $(RECORDS_JOBS),2)
PLOTS_IF   := 2e6,4e6,8e6,12e6
# the 868 MHz band's reference channel, and as signoff sim prints it
BAND868         := 868.3e6
BAND868_PRINTED := 868300000.0
PLOTS_RUN   = make plots, commit $(shell git describe --always --dirty --abbrev=7 --exclude='*')
SWEEP      := -Pchannel_sweep_tb.
TRIM       := $(PLOTS)/trim/spec/trim/typical_sample_1/trim.txt

# signoff sim into build/plots/NAME, its log printed only when it fails.
# signoff sim exits 1 on a missed row too. Where the third argument is
# missed_rows, such a run goes on, and each case's figures are still
# required when the log is read.
define plots_run
	@start=$$(date +%s); status=0; \
	signoff sim signoff/pickup_mixer.toml $(2) --out $(PLOTS)/$(1) >$(PLOTS)/$(1).log 2>&1 || status=$$?; \
	if [ $$status -ne 0 ] && [ "$(3)" = missed_rows ] && grep -q '^row .*, missed' $(PLOTS)/$(1).log; then \
	    grep '^row .*, missed' $(PLOTS)/$(1).log; \
	elif [ $$status -ne 0 ]; then \
	    cat $(PLOTS)/$(1).log; echo "plots: the $(1) run failed"; exit 1; \
	fi; \
	echo "plots: $(1) run, $$(( $$(date +%s) - start )) s"
endef

# doc/NAME.png from scripts/NAME.gp, the second argument naming its
# tables. gnuplot only warns about a column it cannot find and draws the
# rest, so every table is checked for the columns read before it runs.
define plots_draw
	gnuplot -e "output = 'doc/$(1).png'; run = '$(PLOTS_RUN)'; $(2)" scripts/$(1).gp
endef

# A gain run ends one IF period after its settling, and one at 1 MHz
# would take half as long again as one at 2 MHz, so the IF sweep starts
# at 2 MHz. The gain plot gives both bands, each with the model's
# parameters taken at its own LO frequency. The trim run takes two mismatch draws and the first
# is drawn, because without mismatch the I and Q outputs trim alike. The
# compression points come from doc/compression.rst (make compression).
plots: all layout
	@command -v gnuplot >/dev/null || { echo "plots: gnuplot is missing (Debian package gnuplot-nox)"; exit 1; }
	@test -f doc/compression.rst || { echo "plots: doc/compression.rst is missing, make compression writes it"; exit 1; }
	@rm -rf $(PLOTS)
	@mkdir -p $(PLOTS)
	$(call plots_run,model,model --corner typical -j 1)
	$(call plots_run,gain,gain --corner typical --samples 0 --at fif=$(PLOTS_IF) -j $(PLOTS_JOBS),missed_rows)
	$(call plots_run,gain868,gain --corner typical --samples 0 --at fif=$(PLOTS_IF) --at flo=$(BAND868) -j $(PLOTS_JOBS),missed_rows)
	$(call plots_run,trim,trim --corner typical --samples 2 -j $(PLOTS_JOBS))
	@$(MAKE) --no-print-directory plots-draw

# The tables and plots from the runs above. The model run holds both
# bands, since the rows of the 868 MHz band add the LO at 868.3 MHz to
# each case; the gain bench serves no row at 868.3 MHz, so that band has
# a gain run of its own.
plots-draw:
	tclsh scripts/tables.tcl figures-at $(PLOTS)/model.log "model typical" flo=none \
	    ron_ohm window_pct rf_ohm cf_pf tia_gain tia_pole_mhz out_sat_v out_knee >$(PLOTS)/model.txt
	tclsh scripts/tables.tcl figures-at $(PLOTS)/gain.log "gain typical" flo=none \
	    conv_gain_db gain_i_db gain_q_db >$(PLOTS)/gain.txt
	tclsh scripts/tables.tcl figures-at $(PLOTS)/model.log "model typical" flo=$(BAND868_PRINTED) \
	    ron_ohm window_pct rf_ohm cf_pf tia_gain tia_pole_mhz out_sat_v out_knee >$(PLOTS)/model868.txt
	tclsh scripts/tables.tcl figures-at $(PLOTS)/gain868.log "gain typical" flo=$(BAND868_PRINTED) \
	    conv_gain_db gain_i_db gain_q_db >$(PLOTS)/gain868.txt
	tclsh scripts/tables.tcl record doc/compression.rst "1 Gain against input level" \
	    aoc_mv power_dbm typical >$(PLOTS)/compression.txt
	@cat $(PLOTS)/model.txt $(PLOTS)/gain.txt
	iverilog -g2012 -o $(PLOTS)/channel_sweep.vvp \
	    $$(awk 'NR == 1 { split($$0, names) } NR == 2 { for (i = 1; i <= NF; i++) print "$(SWEEP)" names[i] "=" $$i }' $(PLOTS)/model.txt) \
	    model/channel.sv model/channel_sweep_tb.sv >$(PLOTS)/channel_sweep.log 2>&1 \
	    || { cat $(PLOTS)/channel_sweep.log; exit 1; }
	vvp -n $(PLOTS)/channel_sweep.vvp +gain=$(PLOTS)/model_gain.txt +level=$(PLOTS)/model_level.txt
	iverilog -g2012 -o $(PLOTS)/channel_sweep868.vvp -Pchannel_sweep_tb.flo_hz=$(BAND868) \
	    $$(awk 'NR == 1 { split($$0, names) } NR == 2 { for (i = 1; i <= NF; i++) print "$(SWEEP)" names[i] "=" $$i }' $(PLOTS)/model868.txt) \
	    model/channel.sv model/channel_sweep_tb.sv >$(PLOTS)/channel_sweep868.log 2>&1 \
	    || { cat $(PLOTS)/channel_sweep868.log; exit 1; }
	vvp -n $(PLOTS)/channel_sweep868.vvp +gain=$(PLOTS)/model868_gain.txt +level=$(PLOTS)/model868_level.txt
	tclsh scripts/tables.tcl check $(PLOTS)/model_gain.txt if_mhz gain_db
	tclsh scripts/tables.tcl check $(PLOTS)/gain.txt fif conv_gain_db
	tclsh scripts/tables.tcl check $(PLOTS)/model868_gain.txt if_mhz gain_db
	tclsh scripts/tables.tcl check $(PLOTS)/gain868.txt fif conv_gain_db
	tclsh scripts/tables.tcl check $(TRIM) time out_i out_q pd hold ready
	tclsh scripts/tables.tcl check $(PLOTS)/model_level.txt power_dbm output_mv linear_mv
	tclsh scripts/tables.tcl check $(PLOTS)/compression.txt power_dbm aoc_mv typical
	$(call plots_draw,gain_if,model_gain = '$(PLOTS)/model_gain.txt'; gain = '$(PLOTS)/gain.txt'; model_gain868 = '$(PLOTS)/model868_gain.txt'; gain868 = '$(PLOTS)/gain868.txt')
	$(call plots_draw,wakeup_trim,trim = '$(TRIM)')
	$(call plots_draw,compression,model_level = '$(PLOTS)/model_level.txt'; compression = '$(PLOTS)/compression.txt')

clean:
	rm -rf build
