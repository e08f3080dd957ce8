.. ------------------------------------------------------------------
.. powerdown-step-limit.rst   no wake-up at slow_cold with a coarse step
.. ------------------------------------------------------------------

========================================
No wake-up at slow_cold with coarse step
========================================

1 What failed
=============

To shorten the power-down bench, its step limit was raised from 100 ps
to 1 ns, as in the trim bench, so that only the LO breakpoints would
keep the steps fine. At typical the supply current moved from 0.0213 to
0.0211 uA, but at slow_cold ready never rose before pd rose again, and
the measurement stopped::

    signoff sim signoff/pickup_mixer.toml powerdown --corner slow_cold --samples 0

2 Cause
=======

With a limit of 250 ps the run failed in the same way, and so did Sparse
in place of KLU with 1 ns. With 100 ps it read 0.0045 uA, as before. Of the benches, only the power-down bench
wakes the gate-level sequencer on transistors, clocked from a sine with
no breakpoints, so the coarse steps fall on its clock edges. Which flop
went wrong was not traced, because the bench saves only pd, ready and
the supply.

3 Fix
=====

The bench keeps the 100 ps limit. The trim_lo bench, whose sequencer is
the RTL through d_cosim, keeps the 1 ns limit of the trim bench.
