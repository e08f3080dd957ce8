.. ------------------------------------------------------------------
.. datasheet.rst   pickup_mixer datasheet
.. ------------------------------------------------------------------

======================
pickup_mixer datasheet
======================

1 Description
=============

pickup_mixer is a 433.92 MHz quadrature passive down-converter for the
SKY130 process, and the same circuit receives in the 868 MHz band
(863 to 870 MHz, characterised at its reference channel of 868.3 MHz)
with no band input. Each of its four mixer paths is a series pair of
nfet_01v8_lvt switches whose gates take two 50% LO phases a quarter period
apart, so a path conducts only while both are high, for 25% of the
period, and no AND gate is needed. The RF input is AC coupled on chip and
held at the 0.7 V common mode by 20 kohm. Two inverter-based
transimpedance amplifiers (TIAs) turn the path currents into differential
I and Q voltages. A sequencer wakes the macro from power-down and trims the
output offset of each TIA with a signed current DAC and a StrongARM
comparator before it releases the LO.

2 Block diagram
===============

The macro is built from the blocks shown below.

::

  rf_in --|20 pF|-- rf --+-- I+ pair (lo_0, lo_270) ---+
      20 kohm to vcm ----+-- I- pair (lo_180, lo_90) --+-- TIA I --+-- if_ip, if_in
                         +-- Q+ pair (lo_90, lo_0) ----+           +-- comparator I --+
                         +-- Q- pair (lo_270, lo_180) -+-- TIA Q --+-- if_qp, if_qn   |
                                                                   +-- comparator Q --+
  lo_0..lo_270 -- lo_chain x4 -- final drivers with park (vlo from lo_rail)           |
                                   trim DAC I, Q at the TIA inputs <------------------+
  pd, clk -- clock gate -- sequencer <-- por_n -- bias -- vcm, 10 uA lines            |
                              ^                                                       |
                              +------------------- decisions -------------------------+

3 Pins
======

The pins are listed below.

=========================== =========== =====================================
Pin                         Direction   Function
=========================== =========== =====================================
vdd, vss                    supply      1.71 to 1.89 V, one domain
rf_in                       analog in   RF from a 50 ohm source
lo_0, lo_90, lo_180, lo_270 digital in  50% quadrature LO phases, CMOS levels
clk                         digital in  16 MHz sequencer clock
pd                          digital in  power-down, active high, asynchronous
if_ip, if_in, if_qp, if_qn  analog out  differential I and Q, 1 pF load each
ready                       digital out awake, trimmed and receiving
=========================== =========== =====================================

4 Operation
===========

Path I+ conducts while lo_0 and lo_270 are both high, Q+ with lo_90 and
lo_0, I- with lo_180 and lo_90, and Q- with lo_270 and lo_180. For RF above
the LO, the Q output leads the I output by 90 degrees.

In power-down the bias lines are driven to their off rails, the clock is
gated at the macro input and the LO buffers are held by their first gate,
so running LO and clock inputs draw nothing from vdd. The LO buffers and
the final LO drivers run from their own rail, vlo, which an hvt header
cuts off in power-down; their wide PMOS would otherwise leak most of the
power-down current at the fast corner.

After pd rises the supply current falls over several microseconds, as
the TIA outputs and the gates of the TIA's NMOS input pair lose their
charge. The current is the leakage of off devices, most of it the TIA's
stage-2 PMOS and the comparators' PMOS devices (note "Power-down current
by device"). The TIA tail switches and the comparators' PMOS devices
that are off in power-down are hvt for this reason. The powerdown bench
reads 2.60 uA at fast_hot (1.89 V, 105 C), where it is highest, 1.2 to
1.3 us after pd rises with the LO running, and 0.51 and 0.41 uA at
typical and slow_cold (clean-clone CI run named in the README). Before
the hvt devices the same bench read 4.92 uA at fast_hot, settling
towards about 4.3 uA.

5 Wake-up procedure
===================

pd must stay high until vdd has reached 1.71 V. A power-on reset holds the
sequencer in reset after power-up until pd has been high and then falls,
so a supply that ramps with pd held low starts no trim at a low supply.
The LO and the RF signal may run during the wake-up. The steps after pd
falls are given in 16 MHz clock cycles in the table below.

=========================== ====== ==========================================
Step                        Cycles Action
=========================== ====== ==========================================
Synchronise reset release   2      pd low and por_n high, clock gate open
Bias and TIA settle         16     bias on, TIA inputs held at vcm, LO parked
Trim                        12     sign, then 5 magnitude bits, I and Q together
Hold                        2      final code with the half-LSB step, LO parked
Release                     1      LO unparked
Settle                      2      ready asserted at the end
=========================== ====== ==========================================

The DAC searches on whole 2 mV steps at the output and adds half a step
after the last decision, so the residual of an ideal search lies within
1 mV. The code is held until the next power-down.

The timing diagram below gives the sequencer's outputs against the
rising clock edges counted from the one after pd falls. hold holds the
TIA inputs at vcm, cmp_clk clocks both comparators (the sign, then one
magnitude bit each pulse), dac_en adds the half-LSB step, and lo_en
releases the LO park. The edges were read from the gate-level smoke test
(make test), where ready rose 0.16 ns after edge 35.

::

  edge     0   2                               18                      30    33  35
           |   |                               |                       |     |   |
  pd       \_________________________________________________________________________
  bias_en  ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
  hold     ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________________
  cmp_clk  ______________________________________/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_____________
  dac_en   ____________________________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾
  lo_en    __________________________________________________________________/‾‾‾‾‾‾‾
  ready    ______________________________________________________________________/‾‾‾

A pd pulse in any step powers the macro down at once. The synchroniser
is reset straight from gates, so the bias turns off, the LO is parked,
the trim codes are cleared and ready falls without waiting for the
clock. When pd falls again, the whole sequence starts over with the
synchroniser and runs a new trim. The logic bench applies pd at every
step and checks this for both clock phases.

The waveforms below are the differential outputs of a trim run at
typical through the wake-up and the search, for mismatch sample 1
(make plots, circuit of commit 75dc374, with Rf 2.2 kohm and the DAC
step of 2 mV that Rf 3.2 kohm keeps; not drawn again since).

.. image:: wakeup_trim.png

6 Electrical characteristics
============================

The figures are taken at the three corners of the specification, listed
below. The RF tone is at the LO frequency plus 2 MHz, 10 mV open-circuit
from a 50 ohm source, and each output has 1 pF to ground. Mismatch
samples use fixed seeds.

=========== ======= ====== ======= ==========================
Corner      Process Supply Temp.   Resistors and capacitors
=========== ======= ====== ======= ==========================
typical     tt      1.80 V 27 C    typical
slow_cold   ss      1.71 V -40 C   high
fast_hot    ff      1.89 V 105 C   low
=========== ======= ====== ======= ==========================

.. include:: characteristics.rst

The gain against the IF frequency at typical is shown below for both
bands, from the gain bench on transistors and from the channel model
with its parameters taken at typical at each band's LO frequency
(make plots, circuit of commit 75dc374, with Rf 2.2 kohm; not drawn
again since Rf was raised to 3.2 kohm). On that circuit the transistors
read 18.88 to 16.99 dB at 433.92 MHz and 17.29 to 15.44 dB at 868.3 MHz
from 2 to 12 MHz of IF. The gain at 2 MHz has since risen by the ratio
of the two Rf values, about 3.3 dB, and the IF pole stays near 16 MHz,
since Rf Cf is unchanged.

.. image:: gain_if.png

6.1 The 868 MHz band
--------------------

The rows of the 868 MHz band (names ending in _868 in the table above,
and side by side with the 433.92 MHz rows below it) run the benches of
the 433.92 MHz rows with the LO at 868.3 MHz and RF at LO+2 MHz. The LO
chains and the skewed final drivers keep their gaps between adjacent
windows in time, so the windows shrink to 15.5 to 19.4% of the shorter
period with no overlap, and one set of driver sizes serves both bands
(note "The 868 MHz band"). The gain, I/Q phase and power at 868.3 MHz
come from the model bench's transistor run of the whole macro, over
half an IF period after 100 ns of settling; its gains agree with the
gain bench's full period within 0.03 dB (clean-clone CI run of commit
c6de6ff), and its shorter window reads 0.14 to 0.47 deg of I/Q phase
error where the gain bench read 0.008 to 0.061 deg. The gain falls by
1.1 to 2.0 dB against 433.92 MHz, and the power of the awake macro
rises with the LO path's switching, to 16.07 mW at typical (row
active_power_868); the same runs read 20.89 mW at fast_hot, over the
20 mW that the specification sets at typical (clean-clone CI run of
commit 16538b7, figures not held by a row). The coupling capacitor, the TIA
input capacitors and the rf bias keep their values: their reactances at
868.3 MHz are in the same note. The LO benches take a largest step of
the same share of the LO period at both bands, 10 ps at 868.3 MHz.

The whole wake-up, trim and reception at 868.3 MHz, and the I/Q phase
and gain ratio over three fixed mismatch draws, are records kept in
doc/band868.rst (make band868, circuit of commit 75dc374, with Rf
2.2 kohm; not run again since). Woken,
trimmed and receiving at typical, the macro reads 17.30 dB on I and Q,
a ready error of 0.20 mV, a wake-up of 2.168 us and 16.11 mW. Over the
three draws the I/Q phase error reads 0.04 to 0.42 deg and the I gain
lies 0.09 to 0.21 dB over the Q gain.

6.2 Crossings of passives against transistors
---------------------------------------------

The poly resistors and MIM capacitors vary apart from the transistors on
silicon, while the corners above move them together. The configuration
signoff/crossings.toml runs the crossings listed below, with the gain
row where the gain is least and the TIA and common-mode loop margins at
all three. The gain follows Rf (3.2 kohm, res_high_po), so it is least
with slow switches, hot, at 1.71 V and with low poly. The figures come
from the clean-clone CI run of commit c6de6ff, except the gain at
ss_cold_passives_low, which comes from that of commit b9caf4c, where the
gain row also ran there (the circuit is the same).

==================== ======= ====== ====== ====== ======== ========== =========
Crossing             Process Supply Temp.  R, C   Gain     TIA margin CM margin
==================== ======= ====== ====== ====== ======== ========== =========
ss_hot_passives_low  ss      1.71 V 105 C  low    18.13 dB 67.1 deg   57.0 deg
ss_cold_passives_low ss      1.71 V -40 C  low    20.19 dB 64.5 deg   54.3 deg
ff_hot_passives_high ff      1.89 V 105 C  high   not run  90.8 deg   80.0 deg
==================== ======= ====== ====== ====== ======== ========== =========

The limits are those of the sign-off rows: a gain of at least 16 dB and
margins of at least 45 deg. With the LO at 868.3 MHz the gain bench
reads 14.95 dB at ss_hot_passives_low (signoff sim
records/records.toml gain, circuit of commit b9caf4c), under the 16 dB
of the 868 MHz band's gain row. That case is not mended and stands in
signoff/pending (note "Conversion gain short at ss, 105 C and 1.71 V,
poly low").

7 Offset trim
=============

The trim searches the sign and five magnitude bits of a current DAC at
the TIA inputs, with 2 mV steps at the output, and adds half a step
after the last decision. The residual is read with the LO parked, after
ready, as the worse of I and Q. The rows offset_trimmed (20 mismatch
samples a corner) and trim_injected (known offsets of about +-20, +-45
and +-60 mV drawn through a 29 kohm kit resistor into one TIA input) in
the table of section 6 give it over the mismatch and the injected
cases. The offset with the LO running (offset_lo_running, 10 samples at
typical) is larger, since the trim is made with the LO parked and
mismatch of the TIA's input pair, the switches and the LO edges makes
more offset while the LO runs. It reads 4.07 to 32.60 mV with I and Q of
either sign (note "Output offset with the LO running"), against 3.09 to
21.44 mV with Rf at 2.2 kohm, since the TIA's input offset sees a noise
gain set by Rf while the LO runs.
It is a stretch row, reported and not gated.

8 Channel model
===============

model/channel.sv is a real-number SystemVerilog model of one channel,
from the RF source to the differential output. A conducting window of
share w of the LO period passes the fraction a of the RF voltage to the
baseband, where

::

  a = (2 / pi) sin(pi w)

and the current into each TIA input is a times the RF voltage over the
series impedance of the path,

::

  Zpath = sqrt((Rs + Ron)^2 + (1 / (2 pi fLO Cac))^2)

with Rs = 50 ohm and Cac = 20 pF. The TIA has the feedback impedance
Zf = Rf / (1 + j 2 pi f Rf Cf) and a single-pole open-loop gain
A = A0 / (1 + j f / fp), so its transimpedance is Zt = Zf A / (1 + A).
The source Zpath / w at each input takes its share of the current from
the TIA's input impedance Zf / (1 + A). The output is compressed by a
limiter,

::

  y = x / (1 + |x / Vsat|^(2 p))^(1 / (2 p))

whose saturation Vsat and knee p are fitted at 1 dB and 3 dB of
compression. The trim DAC's current adds Zt(0) times its value at the
output, and the output settles with the pole of Rf and Cf.

The model bench (bench model) takes every parameter from short runs of
the blocks at the same corner, with the drawn core extracted and the
other blocks as schematics. Ron and w come from two runs of the core
with the rf node stepped above and below the TIA inputs, from the mean
and the LO fundamental of each path's conductance. Rf, Cf, A0 and fp come
from an AC run of the TIA loaded by the mixer's source resistance, and
Vsat and p from DC sweeps of its input current. The same bench runs the
whole channel on transistors and the model in Icarus, and prints the
model's gain error and input 1 dB compression. The table below gives the
parameters as read at each corner (clean-clone CI run of commit c6de6ff,
drawn core extracted, other blocks as schematics).

==================== ========= ========= =========
Parameter            typical   slow_cold fast_hot
==================== ========= ========= =========
Ron (ohm)            43.0      57.8      40.3
w (%)                21.96     21.89     22.43
Rf (ohm)             3208      3534      2875
Cf (pF)              3.09      3.46      2.75
A0                   452       438       355
fp (MHz)             2.10      1.98      2.72
Zt at DC (ohm)       3098      3410      2759
Vsat (V)             1.361     1.367     1.286
p                    6.20      7.47      4.22
Model gain (dB)      22.50     22.04     21.95
Transistors, I (dB)  22.18     22.65     21.32
Transistors, Q (dB)  22.17     22.66     21.30
Gain error (dB)      0.34      0.62      0.65
IP1dB (dBm)          -14.0     -13.5     -14.2
==================== ========= ========= =========

The model was checked against the compression record on transistors
(make compression, circuit of commit 05f367d), which gives the input
1 dB compression in the table below with the model's figure at the same
corner. That record was made with Rf at 2.2 kohm and has not been run
again since Rf was raised to 3.2 kohm. On that circuit the model placed
the compression within 1.6 dB of the transistors, lower at typical and
fast_hot and higher at slow_cold.

=========== ================= ===========
Corner      Transistors (dBm) Model (dBm)
=========== ================= ===========
typical     -10.17            -10.92
slow_cold   -11.49            -10.41
fast_hot    -9.43             -11.05
=========== ================= ===========

With Rf at 3.2 kohm the gain is about 3.3 dB higher at the same output
swing, and the model reads -14.2 to -13.5 dBm (table above), 3.8 dB or
more above the -18 dBm row.

The plot below gives the model's output tone at typical against the
available power at the source (make plots, circuit of commit
75dc374, with Rf 2.2 kohm), with the transistor points of the
compression record.

.. image:: compression.png

9 Layout and area
=================

The switching core with its four final LO drivers (mixer_core) is drawn
in Magic by layout/mixer_core.tcl as one row of four identical groups,
each a final driver and the series pair it opens. The metal3 tracks run
the full row in three bands. Every net of one phase (the lo inputs, the
g gate lines and the outputs) runs between two vss shields, above or
below the device rows, so each phase crosses the same vertical lines and
has the same neighbours. The shared nets (rf, run) and the local nets of
each group run over the devices, and a vdd line closes the last group as
the next group's first line closes the others. The figures below come
from the sign-off of signoff/mixer_core.toml on the layout of commit
369e68b (DRC, LVS and extraction) and from its coupling bench.

=================================== ====================
Item                                Value
=================================== ====================
Core bounding box                   212.0 um x 33.3 um
Core area                           7053 um2
Extracted wiring                    1608 fF
Largest phase difference, coupling  0.45 fF (g to vdd)
=================================== ====================

The shields doubled the core's height (3203 um2 in the layout of commit
66f72e6, whose tracks lay side by side with a 19.7 fF difference between
the phases).

.. image:: mixer_core_layout.png

The other blocks are not drawn, so the macro's area is not measured.
Its MIM capacitors alone take 59,400 um2 (the sum of W x L of every
cap_mim_m3_1 in the netlists of commit b9caf4c, flattened from the top
level), most of it the TIAs' input and feedback capacitors and the rf
coupling capacitor. Devices and lower metal can lie under them, so
0.059 mm2 is a lower bound of the macro's area, not an estimate of it.
