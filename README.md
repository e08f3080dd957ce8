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
| tia | xschem | two-stage inverter-based TIA, Rf 2.2 kohm, Cf 4.45 pF, hold switches, CM loop |
| trim_dac | xschem | signed 5-bit current DAC, half LSB added after the search |
| comparator | xschem | StrongARM latch and SR latch |
| bias | xschem | current reference with start-up, power-on reset, vcm buffer |
| pickup_mixer | SPICE | top level with the rf coupling and bias network and kit interface cells |
| sequencer | SystemVerilog | wake-up and trim search, with cosim, gate-level and tied views, and its OpenROAD flow in flow/ |
| channel | SystemVerilog, real-number model | one channel from the RF source to the output, with parameters from the model bench |

## 2 Results

mixer_core is drawn and extracted; every other block is a schematic with
estimated wire loads. Every bench of the macro simulates the extracted
core, and the core's own configuration checks its DRC, LVS and gain.
Each figure names the run that made it.

The figures below come from the whole `.ci/run` on a clean clone of commit
8678dcd with an empty HOME (2026-12-24, 54 minutes on 8 cores), read from
its report and post logs, unless a row names another run. mixer_core ended
SIGNOFF PASS. pickup_mixer ended SIGNOFF OPEN: every row that failed is
one of the seven rows of the channel model, the logic bench and the
sequencer flow, which are not built yet and stand in signoff/pending.

| Row | typical | slow_cold | fast_hot | Limit | Source |
|---|---|---|---|---|---|
| conv_gain (gain bench) | 18.84 dB | 19.17 dB | 18.05 dB | at least 16 dB | extracted core |
| conv_gain_extracted (core_gain bench) | 18.83 dB | 18.99 dB | 18.41 dB | at least 16 dB | extracted core |
| function (woken, trimmed, receiving) | 19.09 dB | 19.68 dB | 18.12 dB | at least 16 dB | extracted core |
| active_power | 12.02 mW | 8.43 mW | 16.14 mW | at most 20 mW, at typical | extracted core |
| function_ready_settled (mean of 4 LO periods) | 0.21 mV | 0.33 mV | 0.33 mV | at most 10 mV | extracted core |
| LO ripple at the outputs (reported, rms) | 15.7 mV | 9.7 mV | 20.3 mV | no limit | extracted core |
| function_hold_offset (2 samples, hold bench) | 2.10 and 2.38 mV | | | at most 8 mV | extracted core |
| wakeup (every trim sample) | 2.1505 us | 2.1505 us | 2.1505 us | at most 3 us | extracted core |
| pd_current (1.2 us after pd rises, an upper bound) | 0.52 uA | 0.41 uA | 4.92 uA | at most 5 uA | extracted core |
| offset_trimmed (20 samples a corner) | up to 3.05 mV over the three corners | | | at most 8 mV | extracted core |
| trim_injected (+-20, +-45, +-60 mV) | up to 0.71 mV | up to 0.76 mV | up to 1.00 mV | at most 8 mV | extracted core |
| comparator_offset (sigma of 30 samples) | 0.93 mV | | | at most 1.5 mV | schematic |
| comparator_decision (1 mV) | 4.57 ns | 8.08 ns | 3.34 ns | at most 20 ns | schematic |
| lo_window | 21.88% | 21.03% | 22.60% | at most 25% | extracted core |
| lo_overlap | -70.4 ps | -89.5 ps | -54.0 ps | at most 0 ps | extracted core |
| tia_loop phase margin | 67.9 deg | 62.4 deg | 69.9 deg | at least 45 deg | schematic |
| cm_loop phase margin | 66.0 deg | 60.9 deg | 62.1 deg | at least 45 deg | schematic |
| vcm_loop phase margin | 70.1 deg | 85.3 deg | 57.4 deg | at least 45 deg | schematic |
| bias start-up to 2% | 127 ns | 267 ns | 85 ns | at most 1000 ns | schematic |
| iq_phase_mismatch (3 samples, 5 ps step) | 0.16, 0.10, 0.25 deg | | | at most 2 deg | extracted core |
| iq_phase (stretch, 50 ps step) | 0.09 deg | 1.26 deg | 0.06 deg | at most 2 deg | extracted core |
| nf_dsb (stretch, estimate from .noise) | 7.1 dB | 5.8 dB | 8.5 dB | at most 12 dB | schematic |
| offset_lo_running (reported) | 31.7 to 45.6 mV over 10 samples | | | no limit | extracted core |
| core_area (reported) | 3203 um2 | | | no limit | layout |

The iq_phase stretch row reads the gain bench, whose 50 ps largest step
leaves up to about 1 deg of phase error on the extracted core; the row
iq_phase_mismatch runs the same deck at 5 ps (note "I/Q phase error set by
the gain bench's step"). The power-down figure is taken while the current
still decays towards about 4.3 uA at fast_hot (note "Power-down current
after pd rises").

CI took 54 minutes, over its 45-minute aim. The sign-off's runs took 408
CPU minutes on a fully loaded machine, of which function took 101, gain
and gain_mismatch 92, trim and trim_lo 93, hold 46 and powerdown 37, so
the 8 cores were busy nearly to the end. The tests ran beside it.

Where a row reads "over the three corners", the report gives the worst
case and the range. The crossings of the specification's ranges are kept in
doc/crossings.rst and doc/duty.rst.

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
LVS, extraction and its gain) in signoff/mixer_core.toml. Every bench of
signoff/pickup_mixer.toml simulates the extracted core and the other
blocks as schematics. Only a last line SIGNOFF PASS is signed off. A last line
SIGNOFF OPEN means that every failing item stands in signoff/pending, each
with its reason; the macro is not signed off while any does.

Other tools: ngspice 45 with XSPICE d_cosim and its Icarus bridge
(ivlng), Icarus Verilog 13, yosys with read_slang, xschem 3.4, Magic 8.3,
Netgen, KLayout, and tclsh 8.6 with tcltest.

One bench runs at one corner while working, for example:

```
make all layout && signoff sim signoff/pickup_mixer.toml gain --corner typical
```

Records too long for CI are make targets that keep every figure, failures
too, in doc/: `make crossings` runs each block's shortest bench at the
crossings of the specification's ranges and at 48% and 52% LO duty
(doc/crossings.rst, doc/duty.rst), and `make records` runs the gate-level
supply ramp with pd held low (doc/vdd_ramp.rst). Both read
records/records.toml, which holds the crossings as corners and the ramp
record's own rows. `make compression` runs the gain bench on transistors
up to 220 mV at the source at every corner (doc/compression.rst), and
`make plots` runs the benches and the model behind the datasheet's plots.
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
| scripts/ | synthesis and SPICE conversion of the sequencer (generators), bench minutes, records, compression record, plots, datasheet table, layout picture |
| layout/ | Magic Tcl script of the drawn core |
| records/ | configuration and decks of the records kept in doc/ |
| benches/ | ngspice testbenches, with shared drivers and the tied sequencer view in common/ |
| meas/ | Tcl measurements run after each bench |
| tests/ | tcltest suites (meas/), Icarus tests (rtl/), the logic bench and its tests (logic/), records and their generating decks (cases/), planted faults (faults/) |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review and notes on design failures |
