.. ------------------------------------------------------------------
.. powerdown-settled.rst   power-down current after pd rises
.. ------------------------------------------------------------------

====================================
Power-down current after pd rises
====================================

1 What was seen
===============

The powerdown bench averaged the supply current over 216 LO periods from
1.0 us after pd rises, and the review noted that the current still falls
there. A scratch copy of the bench of the CI run of commit 60173e6, at
fast_hot, kept the LO off until 6 us after pd rose and averaged the
current in windows along the way:

================ ==========
After pd rises   Current
================ ==========
0.2 to 0.5 us     5.26 uA
1.0 to 1.5 us     4.94 uA
2.0 to 2.5 us     4.76 uA
3.0 to 3.5 us     4.63 uA
4.0 to 4.5 us     4.54 uA
5.0 to 5.5 us     4.47 uA
6.0 to 6.5 us     4.41 uA (LO running)
================ ==========

The CI run read 4.92 uA in the bench's own window, with the LO running,
so the LO adds about 0.02 uA.

2 Cause
=======

The current decays with a time constant of about 3 us towards about
4.3 uA (a single exponential through the windows at 1.25, 3.25 and
5.25 us). That matches the 5 pF and 700 kohm that bias the gates of the
TIA's NMOS input pair, which hold their charge for microseconds after
the bias is removed.

3 Decision
==========

The bench keeps the centre of its window and now averages 43 LO periods
from 1.2 us in place of 216 from 1.0 us, which read 4.92 uA at fast_hot
as before (signoff sim powerdown --corner fast_hot, bench of commit
8a1b3d2). The figure reads about 0.6 uA above the settled current, so the
row pd_current errs on the safe side, and a window at 5 time constants
would cost about 15 us of 100 ps steps a run (the scratch run above took
42 minutes for 9 us). The datasheet gives both figures.
