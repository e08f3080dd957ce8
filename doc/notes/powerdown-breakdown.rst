.. ------------------------------------------------------------------
.. powerdown-breakdown.rst   power-down current by device
.. ------------------------------------------------------------------

=============================
Power-down current by device
=============================

1 Where the current flows
=========================

In power-down every bias line sits at its off rail, so the supply current
is the leakage of devices that are off with a voltage across them. At
fast_hot (ff, 1.89 V, 105 C) pfet_01v8 leaks far more than any other
device of the macro. The off devices in the power-down state and their
currents were read in three scratch decks, none of them kept:

- an operating point of the whole macro with pd high, the clock and the
  LO at 0 V and a 0 V source in the supply of each block, which gives
  the settled state;
- a transient of one TIA alone, woken with 10 uA on ibias and vcm at
  0.7 V, then put in power-down with its inputs left floating and vcm
  pulled to 0 V, averaged 1.2 to 1.3 us after en falls as the powerdown
  bench does;
- a transient of one comparator alone, inputs at 1.8 V and clk low,
  with the SR latch set and then released, because the operating point
  of the whole macro can settle with the latch at its metastable point.

The netlists were those of commit 7d8686c, with the kit models and
options that signoff sim writes for fast_hot.

The following table gives the supply current of each block. The
bench-window column doubles the transients of one TIA and one
comparator, and the powerdown bench read 4.92 uA for the whole macro at
commit 7d8686c.

===================== ================= ======================
Block                 Operating point   Bench window
===================== ================= ======================
Two TIAs              1.52 uA           3.19 uA
Two comparators       1.52 uA           1.52 uA
bias                  0.14 uA           not read
Sequencer, kit cells  0.04 uA           not read
lo_rail and LO path   0.01 uA           not read
Total                 3.24 uA           4.92 uA (bench)
===================== ================= ======================

The largest single leaks are listed in the table below. Each current
is that of one instance. The TIA figures come from the transient of one
TIA. The comparator figures come from the operating point, whose
0.76 uA a comparator the transient of one comparator matched within
0.1 nA.

=========== ======================== ========= ==================================
Device      Type, W/L (um)           Current   Path
=========== ======================== ========= ==================================
TIA MP2P    pfet_01v8_lvt 24/0.5     543 nA    gate at vdd, output near 0.9 V
TIA MP2N    pfet_01v8_lvt 24/0.5     543 nA    as MP2P
TIA MSTA    pfet_01v8 20/0.15        197 nA    OTA tail MTA to the ncm pull-down
TIA MSTR    pfet_01v8 20/0.15        197 nA    OTA tail MTR to the nref pull-down
Comp. MCP2  pfet_01v8 4/0.15         255 nA    clk_i low
Comp. MO1   pfet_01v8 2/0.15         163 nA    out low (MD1 when out is high)
Comp. MA2   pfet_01v8 2/0.15         162 nA    NOR pull-up stack (MB2 in the
                                               other latch state)
Comp. MI1   pfet_01v8 1/0.15         90 nA     x at vdd
Comp. MI3   pfet_01v8 1/0.15         90 nA     y at vdd
TIA MS1P    pfet_01v8 2/0.15         54 nA     s1p pull-up into the NMOS pair
=========== ======================== ========= ==================================

The lvt PMOS sources at vdd carry almost nothing by themselves. The head
source MH (1200/1) drew 3.8 nA, because its drain sits at vdd through
the input pair and the s1 pull-ups, and MB2, MBP, MBN and MBR drew
0.1 nA or less. The tails MTA and MTR pass only what the off switch in
their drain lets through.

The stage-2 PMOS devices explain why the bench reads more than the
operating point. In the settled state the TIA outputs have risen to
1.8 V and MP2P leaks 183 nA with 85 mV across it. When pd rises the
outputs start near vcm, so MP2P has about 1 V across it and leaks three
times as much, and the current falls as its own leakage charges the
output and input capacitors. The transient of one TIA gave 1.59 uA at
1.2 us, 1.47 uA at 2.8 us and 1.39 uA at 4.7 us after en fell.

2 Fix
=====

The devices that leak most and do nothing in the signal path now leak
next to nothing:

- in each TIA, the OTA tail switches MSTA and MSTR (20/0.15) are
  pfet_01v8_hvt, which leaks about 24 pA per um at fast_hot (note
  "Power-down current over its limit"). They sit in the tail drains, so
  no mirror sees their drop, which rose from 23 to 29 mV at slow_cold;
- in each comparator, the inverters MI1 and MI3, the NOR pull-ups MA1,
  MA2, MB1 and MB2, the output inverter MO1 and its dummy MD1 are
  pfet_01v8_hvt at the same size;
- the comparator's clock driver MCP2 keeps pfet_01v8 and is drawn 4/0.5
  in place of 4/0.15, which leaks about 1 nA.

The StrongARM latch (M5, M6) and its reset devices keep pfet_01v8,
because they have no voltage across them in power-down and they set the
comparator's offset and speed. The same transients gave 1.20 uA for one
TIA in the bench window (MSTA and MSTR now under 1 nA) and 1.6 nA for
one comparator.

MCP2 was first made hvt as well. The comparator bench then read an
offset sigma of 1.22 mV in place of 0.93 mV, with the same least sample
(-2.82 mV) whether MI1 and MI3 were hvt or not, and 0.94 mV once MCP2
was pfet_01v8 again. MCP2 comes ahead of the input pair in the netlist,
so the likely cause is that the fixed mismatch draws fall on other
devices when its model changes, rather than a change in the circuit.

3 Results
=========

Every figure below was read with ``signoff sim signoff/pickup_mixer.toml
BENCH --corner CORNER -j 1`` on the schematic, with ``--samples 0``
except for comparator_offset. The figures after the fix come from
commit b177bec. The figures before it come from commit 7d8686c for
pd_current, conv_gain, iq_phase and comparator_offset, and otherwise
from the clean-clone CI run of commit f39bd56, whose circuit is the
same. The following table gives each row at typical, slow_cold and
fast_hot, before and after the fix.

============================ ======= ======= ========= ========= ======== ========
Row                          typical         slow_cold           fast_hot
---------------------------- --------------- ------------------- -----------------
\                            Before  After   Before    After     Before   After
============================ ======= ======= ========= ========= ======== ========
pd_current (uA)                                                  4.92     2.61
tia_stability (deg)          67.92   67.92   62.38     62.38     69.86    69.86
cm_stability (deg)           65.98   65.92   60.87     60.71     62.12    62.04
cm_kick_settle (ns)          83.86   83.87   108.8     108.3     71.63    71.65
tia_wake (mV)                0.218   0.258   0.161     0.166     0.349    0.426
vcm_stability (deg)          70.14   70.47   85.30     85.90     57.44    57.79
bias_startup (ns)            127.2   127.2   266.9     266.9     85.0     85.0
vcm_startup (ns)             334.7   334.3   477.7     477.6     255.5    255.0
noise_figure (dB)            7.09    7.09    5.77      5.77      8.54     8.54
conv_gain (dB)               18.85   18.85   19.39     19.34
iq_phase (deg)               0.24    0.24    0.45      1.21
comparator_decision (ns)     4.57    5.17    8.08      9.20      3.34     3.64
comparator_offset (mV)       0.93    0.94
============================ ======= ======= ========= ========= ======== ========

comparator_offset is the sigma of 30 mismatch samples. The row
pd_current_margin holds the power-down figure to 3.5 uA at fast_hot.
The stage-2 PMOS devices (about 1.1 uA of each TIA in the bench window)
are now the largest leak.

At slow_cold the gain bench read a Q gain of 19.86 dB against 19.39 dB
before, and an I/Q phase error of 1.21 deg against 0.45 deg, while the I
gain moved by 0.05 dB. With the TIA change alone the same bench read
19.43 and 19.59 dB and 1.18 deg. The changed devices do not act on the
I and Q channels differently, and the bench's 50 ps step is known to
move these figures by more than a degree (note "I/Q phase error set by
the gain bench's step"), so the gain_mismatch bench of the full
sign-off is the figure to read.
