.. ------------------------------------------------------------------
.. ramp-record-reltol.rst   sequencer flops flipped by the solver
.. ------------------------------------------------------------------

========================================================
Sequencer flops flipped by the solver in the ramp record
========================================================

1 What failed
=============

The supply-ramp record (records/vdd_ramp.spice, gates view of the
sequencer) held the sequencer in reset through the ramp with pd low, as
designed, but the wake-up after the pd pulse went wrong in two ways:

- In the first record ready never rose at typical. A shortened scratch
  copy (1 us ramp, pulse at 2.0 us) showed both synchroniser flops and so
  bias_en falling together within one 0.4 ns step, 286 ns after pd fell,
  with their reset input wake_n at 1.80 V and D high.
- With reltol at 1e-4 (make records, circuit of commit a92eef4) ready rose
  after 26 clock cycles at typical where the sequence has 35, with hold
  high for 8 cycles where it has 16, and never rose at slow_cold and
  fast_hot.

2 Cause
=======

The solver, not the circuit. The record's only step limit during the
wake-up was 1 ns, and its 16 MHz clock is a sine with no breakpoints, so
steps of 1 ns fell on the clock edges.

A scratch copy of the record at typical on the circuit of branch bias,
with the step counter written out, ran with the 1 ns limit::

    signoff sim SCRATCH ramp_a --corner typical --samples 0

Its ready rose 2.066 us after pd fell (33 cycles), with offsets of
-2.98 and +2.98 mV. The counter went from 27 to 31 at 14.1728 us, half a
cycle after its clock edge. After a run of 1 ns steps, count_2 went from
0 to 1.27 V between two time points 0.22 ns apart (14.17260 and 14.17281
us), while the gated clock clk_g stayed at 1.800 V and its D input had
been high since the last edge. clk_g fell only 0.9 ns later. A
rising-edge flop cannot change with its clock steady, so the solution
taken as the clock buffer's input began to switch was wrong. In the first record the
synchroniser flops flipped in the same way.

The power-down bench met the same failure at slow_cold with 1 ns and
250 ps step limits and woke with 100 ps (note "No wake-up at slow_cold
with coarse step"). A 100 ps limit over the whole record ran far too
slowly to finish.

3 Fix
=====

The record keeps reltol at 1e-4 and the 1 ns limit through the ramp. From
the first clock edge after 11.9 us to the end, 26 pulse sources, each
driving only a kit resistor, put breakpoints every 100 ps from 2 ns
before to 8.4 ns after each crossing of the clock sine, so every clock
edge and the flop transitions after it run at 100 ps while the time
between edges keeps the 1 ns limit. The record stops at 14.8 us in
place of 15.5 us.

The record now prints the hold length and the wake-up in clock cycles
and the larger output offset after ready, and records/records.toml holds
them as the record's rows (hold 15.5 to 16.5 cycles, wake-up 34 to 35
cycles, offset at most 8 mV, ready and bias_en at most 0.18 V through
the ramp and the wait).

4 Results
=========

The record was rerun with the fix (make records with RECORDS_JOBS=2,
doc/vdd_ramp.rst, circuit of commit 67530e4). The table below gives its
figures.

======================== ========= ========= =========
Figure                   typical   slow_cold fast_hot
======================== ========= ========= =========
ready through the ramp   43.7 mV   57.0 mV   39.3 mV
por_n released           7.63 us   8.94 us   6.40 us
hold                     15.99 cyc 15.99 cyc 15.99 cyc
wake-up after the pulse  34.05 cyc 34.08 cyc 34.05 cyc
larger offset after      0.99 mV   1.06 mV   0.91 mV
======================== ========= ========= =========

bias_en stayed below 5 uV from the end of the ramp to the end of the pd
pulse at every corner. The record passes: the sequencer stays in reset
with ready low through the ramp with pd low, and after the pulse it holds
for 16 cycles, trims, and raises ready on the 35th clock edge after pd
falls. The I and Q offsets after ready are of opposite sign and about half a
trim step, the half-LSB step added after the search, as in the trim
bench without mismatch.
