.. ------------------------------------------------------------------
.. bias-current-spread.rst   bias current at the crossings
.. ------------------------------------------------------------------

=================================
Bias current at the crossings
=================================

1 What failed
=============

The crossings run (make crossings, doc/crossings.rst, circuit of commit
a43d165) gave no start-up figure at four of its six crossings, because
the settled reference current lay outside the start-up bench's band of
20% around 10 uA. The table below gives the final currents.

=========================== ==========
Crossing                    Current
=========================== ==========
ss, 1.71 V, 105 C, R high    7.88 uA
ff, 1.89 V, -40 C, R low    12.67 uA
ss, 1.71 V, -40 C, R low    13.24 uA
ff, 1.89 V, 105 C, R high    7.39 uA
=========================== ==========

At ff, 1.71 V, 105 C and at tt, 1.71 V, 105 C, with the resistors
typical or low, the reference started and settled in 106 ns and 138 ns.

2 Cause
=======

The reference current is set by a res_high_po resistor and follows its
corner, from about -25% to +30%. The sign-off corners pair the high
resistor corner with -40 C and the low one with 105 C, where the
temperature drift partly cancels it, so the spread never showed there.

3 Status
========

Not mended. The blocks fed by the reference still met their rows at
these crossings (tia_loop, cm_loop after the degeneration change of the
note "Common-mode loop margin short with low passives", trim, comparator
and vcm_loop), but start-up is not shown there, and the spread also moves
the TIA and DAC currents. A reference whose resistor drift is cancelled
by design, or a band taken from the designed current at each corner, is
still to be chosen. The crossings stay on the pending list.
