.. ------------------------------------------------------------------
.. trim-full-scale.rst   the trim runs to full scale at slow_cold
.. ------------------------------------------------------------------

========================================
The trim runs to full scale at slow_cold
========================================

1 What failed
=============

In the CI run of commit 73f40aa the trim bench read an offset after trim
of 63.5 mV at slow_cold, mismatch sample 2, against the 8 mV limit of the
offset_trimmed row; the other 59 samples read at most 3.4 mV. The I code
was 63: sign 1 and every magnitude bit kept. The same figure came back
from::

    signoff sim signoff/pickup_mixer.toml trim --corner slow_cold --samples 2

2 Cause
=======

From the bench record of that sample: after hold fell the I output
settled at -1.3 mV, the search set the sign that adds to that offset, and
the output stepped to -33, -49 and -56 mV as the bits were tried, never
changing the comparator's answer.

A first reading blamed the comparator's own offset for a wrong sign. That
cannot run the search away: a sign set by a static offset still moves the
output towards the comparator's trip point, and the search then ends near
that trip point.

A copy of the same run that also wrote the comparator's nodes showed the
real cause. The TIA outputs sit at 0.605 V at slow_cold (0.69 V at
typical and 0.735 V at fast_hot in the trim bench), and there the
nfet_01v8 input pair of the StrongARM barely conducts at ss and -40 C.
In the 62.5 ns clock-high phase of the sign decision the latch nodes x
and y fell no lower than 1.61 V, and in the later steps no lower than
0.95 V; the SR latch never toggled, and the comparator output
kept its power-up state of 1 through every step, whether the input was
-1.3 mV or -56 mV. The other slow_cold samples trimmed, so in them the
comparator did resolve at least part of the time; their comparator nodes
were not written or read.

The comparator bench hid this: it drove the inputs at 0.7 V, where the
pair has about 0.1 V more overdrive. A scratch deck of the comparator
alone (mismatch off, ss, -40 C, 1.71 V, inputs at 0.60 V, a
20 mV decision of the other sign first) gave no decision of a 1 mV input,
nor of the 20 mV one, within the clock's high phase.

3 Fix
=====

The input pair is nfet_01v8_lvt at 16 / 4 um (nf = 4), the same 64 um2 of
gate as before at four times the W/L. In the scratch deck it decided a
1 mV input in 8 ns at 0.60 V and in 45 ns at 0.50 V (ss, -40 C), and in
2 ns at 0.80 V at ff, 105 C and 1.89 V. A 16 / 2 um pair was faster
(5.7 ns and 32 ns) at half the gate area. The comparator bench now drives
its inputs at 0.6 V, the lowest TIA output common mode of the three
corners.

Figures after the fix, on the schematic::

    signoff sim signoff/pickup_mixer.toml comparator --corner typical,slow_cold,fast_hot
    signoff sim signoff/pickup_mixer.toml trim --corner typical,slow_cold,fast_hot

The comparator offset sigma is 0.93 / 0.94 / 0.93 mV at typical /
slow_cold / fast_hot over 30 samples (limit 1.5 mV; 0.58 mV with the
nfet_01v8 pair at 0.7 V), so the lvt pair matches worse per area. The
offset after trim is at most 2.65 / 2.23 / 3.11 mV over 20 samples a
corner. Slow_cold sample 2 now ends at I code 32 (sign 1, magnitude 0)
with -2.23 mV from -1.69 mV: the comparator (offset sigma 0.94 mV) took
the sign the wrong way, and the search then ended at magnitude 0, as
section 2 expects of a sign set by an offset, with the half LSB on top.
The search itself still holds a comparator answer that did not resolve;
it was not changed.
