.. ------------------------------------------------------------------
.. trim-wrong-sign.rst   a wrong sign decision drives the trim to full scale
.. ------------------------------------------------------------------

===================================================
A wrong sign decision drives the trim to full scale
===================================================

1 What failed
=============

In the CI run of commit 73f40aa the trim bench read an offset after trim
of 63.5 mV at slow_cold, mismatch sample 2, against the 8 mV limit of the
offset_trimmed row; the other 59 samples read at most 3.4 mV. The I code
was 63: sign 1 and every magnitude bit kept.

2 Cause
=======

From the bench record (read for this sample only): after hold fell the I
output sat at -1.3 mV, the comparator's first decision set the sign that
adds to that offset, and the output stepped to -33, -49 and -56 mV as the
bits were tried. Once the sign is wrong the output never changes polarity,
so each later decision keeps its bit and the search ends at full scale.
An input offset below the comparator's own offset (0.58 mV sigma from its
bench, more at slow_cold) can take the wrong sign in this way. The same
sample read 2.7 mV or less in the trim run of commit b5447db; which later
change (the vcm buffer rebuild or lo_rail) moved its input offset has not
been run down.

3 Fix
=====

None yet; the row stands in signoff/pending. Ways to look at: decide the
sign after the half-LSB pre-offset is applied, or end the search with a
check of the polarity at the final code and clear the code when it has
not changed.
