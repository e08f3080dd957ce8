.. ------------------------------------------------------------------
.. ramp-record-reltol.rst   synchroniser flops flipped by the solver
.. ------------------------------------------------------------------

======================================
Synchroniser flops flipped by the solver
======================================

1 What failed
=============

The first supply-ramp record (records/vdd_ramp.spice, gates view of the
sequencer, typical) held the sequencer in reset through the ramp with pd
low, as designed, but after the pd pulse ready never rose. A shortened
scratch copy (1 us ramp, pulse at 2.0 us, every point of the
synchroniser written out) showed both synchroniser flops and so bias_en
falling together within one 0.4 ns step, on a falling clock edge, 286 ns
after pd fell. Their reset input (wake_n) stayed at 1.80 V, and both flops
are rising-edge flops with D high. The sequencer restarted two cycles
later and fell again, so it never reached ready.

2 Cause
=======

The solver, not the circuit. The same scratch deck with gear at
reltol 1e-4, or with trap at the default reltol, keeps both flops high
through 2.8 us, and a copy with vdd already up and pd pulsed at 100 ns
shows no flip at the default reltol either. The deck allowed 1 ns steps
with gear at reltol 1e-3, the setting of the sign-off configuration.

3 Fix
=====

The record sets reltol to 1e-4. The channel benches that use the gates
view (powerdown) were not rerun for this; they take 100 ps steps or less
while the LO runs.

4 Still open
============

The whole record at reltol 1e-4 (make records, doc/vdd_ramp.rst) still
fails. At typical the sequencer stays in reset through the ramp (ready at
most 44 mV, bias_en off, por_n released at 7.63 us), but ready rises
1.63 us after pd falls, 26 clock cycles where the sequence has 35. At
slow_cold and fast_hot ready never rises by 3.3 us after pd falls. A
scratch copy of the typical run that wrote out the sequencer's nets shows
hold high for 8 cycles where the sequence has 16, with the six cmp_clk
pulses, lo_en and ready in their places after it, so the step counter
jumped by 8 without a reset. The power-down bench met the same kind of
failure with the gates view at slow_cold with 250 ps and 1 ns step limits
and wakes with 100 ps (note "No wake-up at slow_cold with coarse step"), so
the 1 ns limit of this record is the first suspect. A 100 ps or 250 ps
limit through the 10 us ramp was tried in a scratch copy and ran too
slowly to finish (35 ns of the ramp in two minutes). The record stays on
the pending list.
