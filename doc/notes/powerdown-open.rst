.. ------------------------------------------------------------------
.. powerdown-open.rst   power-down current over its limit, bench stops
.. ------------------------------------------------------------------

=============================================
Power-down current over its limit, bench stops
=============================================

1 What failed
=============

In the CI run of 2026-12-23 the powerdown bench (macro woken by the
gate-level sequencer, pd raised, supply current averaged over whole LO
periods 1.0 to 1.5 us later) read 21.7 uA at fast_hot, against the 5 uA
limit of the pd_current row. At typical and slow_cold ngspice stopped on
"Timestep too small ... trouble with node v.xpd.vp#branch" at 2.594 us
and 2.656 us, falling edges of the clock pin after pd rose at 2.5 us, so
no figure was made there. The row stands in signoff/pending.

2 Cause
=======

Not found yet. The 100 ohm source resistance ahead of every bench driver
moved the stop from an earlier clock edge but did not remove it. A
scratch copy of the typical deck with .options rshunt=1e12 stopped at the
same time, so a node left floating in power-down is not the cause. The
21.7 uA has not been broken down by block; the kit cells of the
gate-level sequencer and the interface buffers, and the wide devices of
the final LO drivers, are the first places to look at 105 C.

3 Fix
=====

None yet.
