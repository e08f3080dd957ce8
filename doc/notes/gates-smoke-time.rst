.. ------------------------------------------------------------------
.. gates-smoke-time.rst   gate-level deck ran for minutes
.. ------------------------------------------------------------------

===============================
Gate-level deck ran for minutes
===============================

1 What failed
=============

The first gates_smoke deck, 3.5 us with typical models, took 8.5 minutes
of CPU with ``tran 0.1n 3.5u``, and every measure written with a
threshold of {vdd/2} in the control block failed with "Cannot evaluate
vexprint1", although the codes at the end of the run were right::

    tclsh tests/rtl/run.tcl gates_smoke

2 Cause
=======

ngspice takes the smaller of the print step and a fiftieth of the run as
its largest time step, so a 0.1 ns print step forced about 35 000 steps
on 115 cells. The same {vdd/2} measures work in the cosim deck, so they
fail only once the kit's models are loaded. That cause was not traced
further.

3 Fix
=====

The deck prints at 1 ns and lets the source breakpoints set the steps on
the clock edges, and pd falls at 292.5 ns so that the run ends at 2.6 us.
It now takes about 90 s. The measures use 0.9 V, the deck's own
mid-supply, in both decks.
