# pickup_mixer

pickup_mixer is a SKY130 hard macro for an industrial sensor-node radio: a
433.92 MHz quadrature passive down-converter with I/Q transimpedance
amplifiers, a power-down pin and an offset trim that runs at every
wake-up. Its switching core is duty-generator-less. Each mixer path is a
series pair of nfet_01v8_lvt switches driven by two 50% LO phases a quarter
period apart, so the pair conducts only during their overlap, 25% of the
period, with no AND gate. The leaf cells are xschem schematics, the top
level is SPICE, the sequencer is SystemVerilog, and the measurements are
Tcl.

## 1 Block diagram

```
rf_in ──┤20 pF├── rf ──┬── I+ pair (lo0, lo270) ──┐
    20 kohm to vcm ────┼── I- pair (lo180, lo90) ─┴─ TIA I ─┬─ if_ip, if_in
                       ├── Q+ pair (lo90, lo0) ───┐         └─ comparator I ─┐
                       └── Q- pair (lo270, lo180) ┴─ TIA Q ─┬─ if_qp, if_qn  │
                                                            └─ comparator Q ─┤
lo_0..lo_270 ── lo_chain x4 ── final drivers with park (vlo: lo_rail)        │
                                 trim DAC I, Q at the TIA inputs ◄───────────┤
pd, clk ── clock gate ── sequencer ◄── por_n ── bias ── vcm, 10 uA lines     │
                            ▲                                                │
                            └──────────────── decisions ─────────────────────┘
```

The blocks are listed below.

| Block | View | Function |
|---|---|---|
| lo_rail | xschem | hvt header and decap: the LO path's supply vlo, off in power-down |
| lo_chain | xschem | LO input buffer, held by its first gate until the park is released |
| mixer_core | xschem, Magic | 8 series-pair switches and the 4 final LO drivers with park, drawn by layout/mixer_core.tcl |
| tia | xschem | two-stage inverter-based TIA, Rf 3.2 kohm, Cf 3.05 pF, hold switches, CM loop |
| trim_dac | xschem | signed 5-bit current DAC, half LSB added after the search |
| comparator | xschem | StrongARM latch and SR latch |
| bias | xschem | current reference with start-up, power-on reset, vcm buffer |
| pickup_mixer | SPICE | top level with the rf coupling and bias network and kit interface cells |
| sequencer | SystemVerilog | wake-up and trim search, with cosim, gate-level and tied views, and its OpenROAD flow in flow/ |
| channel | SystemVerilog, real-number model | one channel from the RF source to the output, with parameters from the model bench |

## 2 Results

mixer_core is drawn and extracted; every other block is a schematic with
estimated wire loads. Every bench of the macro simulates the extracted
core, and the core's own configuration checks its DRC, LVS, gain, DC
term and the phase symmetry of its extracted coupling. Each figure names
the run that made it.

The figures below come from the whole `.ci/run` on a clean clone of commit
16538b7 with an empty HOME (2026-12-26, 95.5 minutes on 8 cores, see
below), read from its report and post logs, unless a row names another
run. mixer_core and crossings ended SIGNOFF PASS, mixer_core with both
planted faults caught. pickup_mixer ended SIGNOFF FAIL: its function
runs at slow_cold and fast_hot were stopped at the bench's time-out of
60 minutes, and every other row was met. Commit 74eca01 gives the
function bench 120 minutes. `signoff sim signoff/pickup_mixer.toml
function --corner slow_cold,fast_hot` on that commit had run 48 minutes
without an end when this was written, so the function rows have no
figure at those corners, and a whole `.ci/run` of commit 74eca01 was not
made.

| Row | typical | slow_cold | fast_hot | Limit | Source |
|---|---|---|---|---|---|
| conv_gain (gain bench) | 22.14 dB | 22.64 dB | 21.27 dB | at least 16 dB | extracted core |
| conv_gain_extracted (core_gain bench) | 22.18 dB | 22.04 dB | 21.58 dB | at least 16 dB | extracted core |
| core_phase_coupling (largest difference between phases) | 0.46 fF | | | at most 0.5 fF | extracted core |
| gain_dc_term (gain bench, no mismatch, code zero) | 0.17 mV | 0.09 mV | 0.12 mV | at most 3 mV | extracted core |
| core_dc_term (core_gain bench) | 0.16 mV | 0.20 mV | 0.24 mV | at most 3 mV | extracted core |
| function (woken, trimmed, receiving) | 22.17 dB | no figure (see above) | no figure (see above) | at least 16 dB | extracted core |
| active_power | 12.20 mW | | | at most 20 mW, at typical | extracted core |
| function_ready_settled (mean of 4 LO periods) | 1.57 mV | no figure | no figure | at most 10 mV | extracted core |
| LO ripple at the outputs (reported, rms) | 17.7 mV | no figure | no figure | no limit | extracted core |
| function_hold_offset (2 samples, hold bench) | 1.08 and 2.84 mV | | | at most 8 mV | extracted core |
| wakeup (every trim sample) | 2.151 us | 2.151 us | 2.151 us | at most 3 us | extracted core |
| pd_current (1.2 us after pd rises, an upper bound) | 0.51 uA | 0.41 uA | 2.60 uA | at most 5 uA | extracted core |
| pd_current_margin | | | 2.60 uA | at most 3.5 uA, at fast_hot | extracted core |
| offset_trimmed (20 samples a corner) | up to 2.90 mV | up to 3.16 mV | up to 2.64 mV | at most 8 mV | extracted core |
| trim_injected (+-20, +-45, +-60 mV) | up to 0.77 mV | up to 0.96 mV | up to 0.83 mV | at most 8 mV | extracted core |
| ip1db (channel model) | -14.03 dBm | -13.47 dBm | -14.23 dBm | at least -18 dBm | model, parameters from the extracted core |
| model_gain_match | 0.34 dB | 0.62 dB | 0.65 dB | at most 1 dB | model against extracted core |
| input 1 dB compression on transistors (make compression, commit 05f367d, Rf 2.2 kohm) | -10.17 dBm | -11.49 dBm | -9.43 dBm | no limit | extracted core |
| comparator_offset (sigma of 30 samples) | 0.94 mV | | | at most 1.5 mV | schematic |
| comparator_decision (1 mV) | 5.18 ns | 9.20 ns | 3.64 ns | at most 20 ns | schematic |
| lo_window | 21.39% | 20.40% | 22.22% | at most 25% | extracted core |
| lo_overlap | -83.1 ps | -105.9 ps | -64.0 ps | at most 0 ps | extracted core |
| tia_loop phase margin | 81.3 deg | 74.3 deg | 80.9 deg | at least 45 deg | schematic |
| cm_loop phase margin | 72.0 deg | 67.7 deg | 67.2 deg | at least 45 deg | schematic |
| cm_kick_settle (LO parked and running) | 118.9 ns | 154.3 ns | 101.4 ns | at most 200 ns | schematic |
| vcm_loop phase margin | 69.9 deg | 84.4 deg | 57.6 deg | at least 45 deg | schematic |
| bias start-up to 2% | 127 ns | 267 ns | 85 ns | at most 1000 ns | schematic |
| iq_phase_mismatch (3 samples, gain bench deck) | 0.006 to 0.248 deg | | | at most 2 deg | extracted core |
| iq_phase (stretch, 20 ps step) | 0.04 deg | 0.003 deg | 0.08 deg | at most 2 deg | extracted core |
| nf_dsb (stretch, estimate from .noise) | 6.9 dB | 6.2 dB | 8.2 dB | at most 12 dB | schematic, window and Ron from the extracted core |
| offset_lo_running (stretch, 10 samples) | 4.21 to 32.52 mV | | | no limit | extracted core |
| conv_gain_868 (model bench's transistor run, LO at 868.3 MHz) | 20.55 dB | 20.61 dB | 20.13 dB | at least 16 dB | extracted core |
| active_power_868 (awake macro, model bench's transistor run) | 16.07 mW | | | at most 20 mW, at typical | extracted core |
| lo_window_868 | 17.68% | 15.48% | 19.40% | at most 25% | extracted core |
| lo_overlap_868 | -84.3 ps | -109.6 ps | -64.5 ps | at most 0 ps | extracted core |
| model_gain_match_868 | 0.60 dB | 0.81 dB | 0.83 dB | at most 1 dB | model against extracted core |
| ip1db_868 (channel model) | -12.65 dBm | -11.25 dBm | -13.19 dBm | at least -18 dBm | model, parameters from the extracted core |
| iq_phase_868 (stretch, model bench's transistor run) | 0.14 deg | 0.25 deg | 0.47 deg | at most 2 deg | extracted core |
| nf_dsb_868 (stretch, estimate from .noise) | 7.5 dB | 7.3 dB | 8.6 dB | at most 12 dB | schematic, window and Ron from the extracted core |
| sequencer_bench, sequencer_reset (Icarus) | 0 failures, 0 unknowns | | | at most 0 | RTL |
| sequencer_route, setup and hold slack (stock flow, slow and fast) | 0, 8.64 ns, 0.27 ns | | | 0, at least 0 | OpenROAD flow |
| core_area (reported) | 7053 um2 | | | no limit | layout |

The crossings of passives against transistors are signed off in
signoff/crossings.toml (SIGNOFF PASS in the same run). The table below
gives its figures.

| Row | ss_hot_passives_low | ss_cold_passives_low | ff_hot_passives_high | Limit | Source |
|---|---|---|---|---|---|
| conv_gain_crossing (gain bench) | 18.13 dB | | | at least 16 dB | extracted core |
| tia_stability_crossing | 67.1 deg | 64.5 deg | 90.8 deg | at least 45 deg | schematic |
| cm_stability_crossing | 57.0 deg | 54.3 deg | 80.0 deg | at least 45 deg | schematic |

The gain at ss, 1.71 V, 105 C with low poly read 14.85 dB with Rf at
2.2 kohm. Rf is now 3.2 kohm, Cf 3.05 pF and the trim DAC's reference 32
units, so every gain rises by about 3.3 dB and the DAC step stays 2 mV
(note "Conversion gain short at ss, 105 C and 1.71 V, poly low"). At
ss_cold_passives_low the gain read 20.19 dB in the clean-clone CI run
of commit b9caf4c. With the LO at 868.3 MHz the worst crossing reads
14.95 dB, under 16 dB; it stands in signoff/pending.

The rows ending in _868 run the benches of the 433.92 MHz rows with the
LO at 868.3 MHz, the 868 MHz band's reference channel, and one set of LO
driver sizes serves both bands (note "The 868 MHz band"). The gain, I/Q
phase and power at 868.3 MHz come from the model bench's transistor run
of the whole macro, over half an IF period after 100 ns of settling.
Its gains agree with the gain bench's full period within 0.03 dB
(clean-clone CI run of commit c6de6ff), but its shorter window reads
0.14 to 0.47 deg of I/Q phase error where the gain bench read 0.008 to
0.061 deg. The awake macro's power at 868.3 MHz reads 20.9 mW at
fast_hot in the same runs, over the 20 mW that the specification sets
at typical, where it reads 16.1 mW; no row holds the other corners. The whole wake-up and three mismatch
draws at 868.3 MHz are in doc/band868.rst, made with Rf at 2.2 kohm.
The noise estimate takes the drawn core's window and switch resistance
at the run's LO frequency.

The core's phase nets run between vss shields, which doubled its area
(3203 um2 before) and cut the largest difference between the phases in
its extracted coupling from 19.7 to 0.46 fF. The offset with the LO
running is mismatch of either sign rather than a Q term of one sign
(note "Output offset with the LO running"). The gain bench takes a
20 ps largest step, since 50 ps read 4.9 deg of I/Q phase error on the
shielded core (note "I/Q phase error set by the gain bench's step").
The power-down figure is taken while the current still decays (note
"Power-down current after pd rises"), and its breakdown by device is in
note "Power-down current by device".

CI took 95.5 minutes, over its 45-minute limit, and it ended SIGNOFF
FAIL as above. Its benches took 746 minutes, summed from the wall
time of each run on the loaded machine (trim_lo 122.8, trim 100.1,
model 86.4, gain 83.3 with a 25.2-minute longest run, function 60.2 for
its one finished run, gain_mismatch 55.4, core_gain 47.2; the two
function runs stopped at 60 minutes are not in that sum), and .ci/run
used 696 CPU-minutes. The clean-clone run of commit c6de6ff had taken
107.4 minutes with 940 bench-minutes and 788 CPU-minutes, and CI on the
project's CI machine stopped at its 120-minute limit. The machine here
ran slower for this run: the ngspice test awake_smoke took 121.3 s
against 76.1 s in the run of commit c6de6ff. Each trim DAC bit is now
one instance with mult, gain_mismatch runs the gain bench's deck, hold
runs at trtol 7, trim_lo averages a shorter window, and the 868.3 MHz
gain rows read the model bench's transistor run (design review row G5,
note "CI past its 120-minute limit"). The function bench at slow_cold
and fast_hot had run 48 minutes without an end in the signoff sim run
named above, two runs on a machine where little else ran. The tests ran
beside the sign-off.

Where a row reads "up to", the report gives the worst case and the range.
The crossings of the specification's ranges are kept in doc/crossings.rst
and doc/duty.rst, and the input compression on transistors in
doc/compression.rst.

## 3 Set-up and use

Two commands do all the set-up on a fresh machine with the tools below on
PATH and the sky130A PDK under PDK_ROOT (default /opt/pdk):

```
make signoff    # builds the netlists, the sequencer views and the core's layout, then signs off each configuration
make test       # measurement and logic tests beside make signoff
```

.ci/run installs what is missing from Debian's packages, then runs
`make test`, and prints the minutes of each bench after the sign-off.

The project needs `signoff`, the project's sign-off tool, which runs every
bench at the corners of signoff/pickup_mixer.limits.toml and holds each
figure to its row, and checks the drawn core (DRC in KLayout and Magic,
LVS, extraction and its gain) in signoff/mixer_core.toml. The crossings
of passives against transistors (ss with the poly and MIM low, ff with
them high) are corners of a third configuration, signoff/crossings.toml,
which holds the gain and the TIA's loop margins there. The macro's cells
and benches are in signoff/parts/macro.toml, which both macro
configurations include. Every bench of the macro simulates the extracted
core and the other blocks as schematics. Only a last line SIGNOFF PASS is signed off. A last line
SIGNOFF OPEN means that every failing item stands in signoff/pending, each
with its reason; the macro is not signed off while any does.

Other tools: ngspice 45 with XSPICE d_cosim and its Icarus bridge
(ivlng), Icarus Verilog 13, yosys with read_slang, xschem 3.4, Magic 8.3,
Netgen, KLayout, and tclsh 8.6 with tcltest. Only `make plots` needs
gnuplot (Debian's gnuplot-nox, with the pngcairo terminal), and it stops
before its first bench where gnuplot is missing. CI does not run it.

One bench runs at one corner while working, for example:

```
make all layout && signoff sim signoff/pickup_mixer.toml gain --corner typical
```

Records too long for CI are make targets that keep every figure, failures
too, in doc/: `make crossings` runs each block's shortest bench at the
crossings of the specification's ranges and at 48% and 52% LO duty
(doc/crossings.rst, doc/duty.rst), and `make records` runs the gate-level
supply ramp with pd held low (doc/vdd_ramp.rst). Both read
records/records.toml, which holds the other crossings as corners, takes
those of passives against transistors from signoff/crossings.toml, and
holds the ramp record's own rows. `make compression` runs the gain bench on transistors
up to 220 mV at the source at every corner (doc/compression.rst),
`make band868` runs the whole wake-up, trim and reception and three
mismatch draws of the I/Q phase with the LO at 868.3 MHz
(doc/band868.rst), and `make plots` runs the benches and the model
behind the datasheet's plots and draws them with gnuplot.
`RECORDS_JOBS` limits the processes that these targets start.
`make characteristics RUN="..."` writes the datasheet's table of every
row (doc/characteristics.rst) from the report of the last `make signoff`.

## 4 Files

The tree is laid out as follows.

| Path | Contents |
|---|---|
| xschem/ | leaf cell schematics and symbols |
| spice/ | top level and the cosim view of the sequencer |
| rtl/ | sequencer RTL |
| model/ | real-number models of the channel, trim DAC and comparator, with the model's testbenches |
| flow/ | the sequencer on the kit's stock OpenROAD flow, with its constraints and report scripts |
| scripts/ | synthesis and SPICE conversion of the sequencer (generators), bench minutes, records, compression record, 868 MHz band records, gnuplot scripts of the plots and their tables, datasheet table, layout picture |
| layout/ | Magic Tcl script of the drawn core |
| records/ | configuration and decks of the records kept in doc/ |
| benches/ | ngspice testbenches, with shared drivers and the tied sequencer view in common/ |
| meas/ | Tcl measurements run after each bench |
| tests/ | tcltest suites (meas/), Icarus tests (rtl/), the logic bench and its tests (logic/), records and their generating decks (cases/), planted faults (faults/) |
| signoff/ | sign-off configurations, their shared cells and benches (parts/), locked limits and the pending list |
| doc/ | datasheet, design review and notes on design failures |
