.. ------------------------------------------------------------------
.. cm-loop-passives-low.rst   CM loop margin short at a crossing
.. ------------------------------------------------------------------

====================================================
Common-mode loop margin short with low passives
====================================================

1 What failed
=============

The crossings run (make crossings, doc/crossings.rst, circuit of commit
a43d165) read the TIA common-mode loop margin at 44.5 deg at
ss, 1.71 V and -40 C with the poly resistors and MIM caps at their low
corner, under the 45 deg of cm_stability. Every other crossing and the
three sign-off corners held 57 deg or more.

2 Cause
=======

The degeneration of the common-mode OTA is a res_high_po of 2 kohm. At
the low resistor corner it drops, the OTA's gm and the loop's crossover
rise, and the low MIM corner takes capacitance from the poles that the
margin rests on.

3 Fix
=====

The degeneration is 2.7 kohm (W 1, L 7). The margin reads 48.5 deg at that
crossing, and 66.0, 60.9 and 62.1 deg at typical, slow_cold and fast_hot,
against 62.2, 57.0 and 58.6 deg before; kick settling and the wake error
stay far inside their rows (signoff sim records/records.toml cm_loop,
five corners).
