.. ------------------------------------------------------------------
.. gain-passives-low.rst   gain short with slow switches and low poly
.. ------------------------------------------------------------------

=========================================================
Conversion gain short at ss, 105 C and 1.71 V, poly low
=========================================================

1 What failed
=============

With the transistors at ss, vdd at 1.71 V, 105 C and the resistors and
capacitors at their low corner, the gain bench read 14.85 dB on I and
14.87 dB on Q, under the 16 dB of the conversion gain row. The same run
read 11.69 dB with the LO at 868.3 MHz::

    signoff sim records/records.toml gain --corner ss_hot_passives_low

(circuit of commit e9cbffd, the corner added to a scratch copy of the
records configuration). The sign-off corners move the poly and MIM with
the transistors (ss with high, ff with low), and the crossings record
ran passives against transistors only at ss, -40 C and at ff, 105 C, and
only on each block's shortest bench, so no run met this case.

2 Cause
=======

The gain is a1 Rf / (Rs + Ron) to first order. At ss, 105 C and 1.71 V
the series lvt pair has little overdrive, and its Ron is near twice that
of fast_hot, where the gain read 18.0 dB with the same low poly. Rf in
res_high_po falls by about a fifth from its high to its low corner
(2423 against 1970 ohm at the two sign-off extremes). With Rf at 2.2
kohm the gain budget left no room for both at once.

3 Fix
=====

Rf is 3.2 kohm (res_high_po 2 um by 18.5 um) and Cf 3.05 pF, so the IF
pole stays near 16 MHz. The trim DAC's reference diode has 32 units in
place of 22, so that its step at the output stays 2 mV
(2 x 10 uA / 32 x 3.2 kohm). Two sizes were run at the failing corner,
on scratch copies whose netlists are those of the commit named:

================================ =========== ========== ============
Rf, Cf, DAC reference units      433.92 MHz  868.3 MHz  Circuit
================================ =========== ========== ============
2.2 kohm, 4.45 pF, 22            14.85 dB    11.69 dB   e9cbffd
2.9 kohm, 3.37 pF, 29            17.25 dB    14.08 dB   scratch copy
3.2 kohm, 3.05 pF, 32            18.13 dB    14.95 dB   b9caf4c
================================ =========== ========== ============

3.2 kohm was taken for its 2.1 dB of margin at the worst crossing. At
ss, -40 C and 1.71 V with low poly the gain reads 20.19 dB (clean-clone
CI run of commit b9caf4c). The loop margins rose, since Cf is a smaller share of the
input capacitance: the TIA loop reads 64.5 to 90.8 deg and the CM loop
54.3 to 80.0 deg over the sign-off corners and the three crossings
(clean-clone CI run of commit c6de6ff), against 62.4 and 60.7 deg at
slow_cold before. The common mode settles more slowly after a kick with
the LO parked, because the input common mode follows Rf into the input
capacitors (154 against 108 ns at slow_cold, limit 200 ns, signoff sim
cm_loop on copies of both circuits).

The trim_inject bench drew its injected current through 20 kohm from a
source at 0.7 V plus inject_mv x 20 kohm / Rf, so with the larger Rf the
source sat 0.375 V from the input at 60 mV in place of 0.545 V. The
DAC's single-ended current moves the TIA input common mode by up to
about 30 mV during the search, so the injected current moved with the
code, and the trim measure's check that the step predicted from the
first trial lands within 2 LSB of the final offset failed at 60 mV
(typical). The injection resistor is now about 9 x Rf (29.2 kohm), as
20 kohm was against 2.2 kohm; the step error reads 1.38 LSB at typical
and 1.24 and 1.25 LSB at slow_cold and fast_hot at 60 mV (signoff sim
trim_inject, commit b9caf4c). Scaling the TIA input capacitors with Rf
(10.2 pF) with the 20 kohm injection also passed, at 1.75 LSB, and was
not taken, since those capacitors short the LO harmonics.

4 Kept as rows
==============

signoff/crossings.toml holds the three crossings of passives against
transistors as corners, with the gain row at ss_hot_passives_low, where
the gain is least, and the TIA and CM loop margins at all three. The
gain row also ran at ss_cold_passives_low in the clean-clone CI run of
commit b9caf4c (20.19 dB) and was then held to the one crossing, since a
gain run there takes about 25 CPU-minutes.

At 868.3 MHz the worst crossing still reads 14.95 dB, under the 16 dB of
conv_gain_868. At ss the switches' effective resistance is far higher
with the 868.3 MHz LO (97.8 against 57.8 ohm at slow_cold, signoff sim
signoff/pickup_mixer.toml model --corner slow_cold, commit b9caf4c), and
Rf alone would need about 3.6 kohm, with 1 dB more gain at every other
corner. The case stands in signoff/pending, and the gain bench at
868.3 MHz is not run at the crossings in CI.
