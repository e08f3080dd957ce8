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
| lo_chain | xschem | LO input buffer, held by its first gate in power-down |
| mixer_core | xschem, Magic | 8 series-pair switches and the 4 final LO drivers with park, drawn by layout/mixer_core.tcl |
| tia | xschem | two-stage inverter-based TIA, Rf 2.2 kohm, Cf 4.45 pF, hold switches, CM loop |
| trim_dac | xschem | signed 5-bit current DAC, half LSB added after the search |
| comparator | xschem | StrongARM latch and SR latch |
| bias | xschem | current reference with start-up, power-on reset, vcm buffer |
| pickup_mixer | SPICE | top level with the rf coupling and bias network and kit interface cells |
| sequencer | SystemVerilog | wake-up and trim search, with cosim, gate-level and tied views |

## 2 Results

All figures are from the schematics with estimated wire loads; no block
is drawn yet. Each figure names the run that made it.

The figures below come from the whole `signoff run` in CI on commit
257834c (2026-12-23, `.ci/run` on a clean clone with an empty HOME; it
ended SIGNOFF OPEN, exit 0), read from its report and post logs, unless
a row names another run. The noise stretch row is unmet; the offset
with the LO running is reported with no limit.

| Row | typical | slow_cold | fast_hot | Limit | Run |
|---|---|---|---|---|---|
| conv_gain (gain bench) | 19.94 dB | 20.81 dB | 18.80 dB | at least 16 dB | CI run of commit 257834c |
| iq_phase | 0.24 deg | 0.26 deg | 0.002 deg | at most 2 deg | CI run of commit 257834c |
| function (woken, trimmed, receiving) | 20.03 dB | 20.84 dB | 18.80 dB | at least 16 dB | CI run of commit 257834c |
| active_power | 10.60 mW | 7.17 mW | 14.63 mW | at most 20 mW, at typical | CI run of commit 257834c |
| function_hold_offset | 0.99 mV (samples up to 2.17 mV) | 1.06 mV | 0.91 mV | at most 8 mV | CI run of commit 257834c |
| function_ready_settled | 5.41 mV (samples up to 6.01 mV) | 4.98 mV | 7.89 mV | at most 10 mV | CI run of commit 257834c |
| wakeup (trim bench, every sample) | 2.1505 us | 2.1505 us | 2.1505 us | at most 3 us | CI run of commit 257834c |
| pd_current | 0.021 uA | 0.005 uA | 4.23 uA | at most 5 uA | CI run of commit 257834c |
| offset_trimmed (20 samples a corner) | 2.65 mV | 2.23 mV | 3.11 mV | at most 8 mV | CI run of commit 257834c; see the note "The trim runs to full scale at slow_cold" |
| comparator_offset (sigma of 30 samples) | 0.93 mV | 0.94 mV | 0.93 mV | at most 1.5 mV | signoff sim comparator, three corners, on the circuit of commit 257834c (CI runs typical only: 0.93 mV) |
| tia_loop phase margin | 76.7 deg | 70.8 deg | 74.9 deg | at least 45 deg | CI run of commit 257834c |
| cm_loop phase margin | 66.7 deg | 61.8 deg | 63.2 deg | at least 45 deg | CI run of commit 257834c |
| tia_wake (output common mode 200 ns after hold falls) | 0.003 mV | 0.086 mV | 0.000 mV | at most 10 mV | CI run of commit 257834c |
| vcm_loop phase margin | 70.1 deg | 85.1 deg | 56.0 deg | at least 45 deg | CI run of commit 257834c |
| bias start-up to 2% | 127 ns | 267 ns | 85 ns | at most 1000 ns | CI run of commit 257834c |
| trim_lo offset (stretch, reported) | up to 19.2 mV over 10 samples | | | no limit | CI run of commit 257834c |
| nf_dsb (estimate) | 13.7 dB | 14.2 dB | 13.0 dB | stretch 12 dB, unmet | CI run of commit 257834c |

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
supply ramp with pd held low (doc/vdd_ramp.rst).

## 4 Files

The tree is laid out as follows.

| Path | Contents |
|---|---|
| xschem/ | leaf cell schematics and symbols |
| spice/ | top level and the cosim view of the sequencer |
| rtl/ | sequencer RTL |
| scripts/ | synthesis and SPICE conversion of the sequencer (generators), bench minutes, records, layout picture |
| layout/ | Magic Tcl script of the drawn core |
| records/ | configuration and decks of the records kept in doc/ |
| benches/ | ngspice testbenches, with shared drivers and the tied sequencer view in common/ |
| meas/ | Tcl measurements run after each bench |
| tests/ | tcltest suites (meas/), Icarus tests (rtl/), records and their generating decks (cases/), planted faults (faults/) |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review and notes on design failures |
