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
the RTL through d_cosim, keeps a 1 ns limit (the trim bench now takes
2 ns).

4 A looser step with a tighter reltol
=====================================

The gate-level view kept trim_lo's 1 ns limit when the ramp record was
mended by a tighter reltol, so the same was tried here: reltol 1e-3 with
a 1 ns limit at slow_cold (scratch copy of the bench of the CI run of
commit 60173e6). It ran 13 minutes against about 15, but ready rose
1.08 us after pd fell, about 17 clock cycles where the sequence takes 35.
The step counter had jumped, and the measurement did not see it, since
it only asked that ready rose before pd. It now refuses a wake-up shorter
than 33 clock cycles (the gate-level view wakes in 33.7 at typical, as
the clock's phase at pd falling moves the count by up to one cycle),
with a tcltest record that rises after 17.6 cycles. The bench keeps
100 ps and reltol 3e-3.

5 A pulse clock through the wake-up
===================================

The steps only need to be short on the sequencer's clock edges while it
counts. The bench's clock is now a pulse source until the whole clock
period before pd rises, whose corners are breakpoints that put short
steps on each edge, and the same clock from a sine from there on, so
that no breakpoint falls in power-down, where the pulse source had
stopped ngspice on "timestep too small" (drivers.spice,
clk_drive_pulse_sine). With a 1 ns limit, pd falling at 20 ns and rising
at 2.3 us, and the LO from 30 ns before the window, the macro woke in
33.69 to 33.70 clock cycles and read 0.507, 0.412 and 2.603 uA at
typical, slow_cold and fast_hot. The sine clock with 100 ps and the same
times read 0.507 and 2.604 uA at typical and fast_hot, and the bench of
commit 9a821de, with pd at 100 ns and 2.5 us and the LO from 100 ns
before the window, read 0.516, 0.413 and 2.614 uA (clean-clone CI run of
commit f9eefad). A run took 3.3 to 3.8 minutes of CPU time, against
12.3 minutes at fast_hot for the bench of commit 9a821de on the same
loaded machine (signoff sim powerdown at each corner, scratch copies).
