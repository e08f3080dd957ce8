.. ------------------------------------------------------------------
.. ready-error-regression.rst   output error at ready after the changes
.. ------------------------------------------------------------------

=================================================
Output error at ready after the circuit changes
=================================================

1 What failed
=============

The CI run of commit c6f1aa2 read function_ready_settled, the I and Q
output error at ready against the settled output, at 11.4 mV (slow_cold),
14.3 mV (typical, samples 13.1 and 14.0 mV) and 19.6 mV (fast_hot),
against its 10 mV row. The first whole circuit read 5.0 to 7.9 mV. Gain,
hold offset and wake-up in the same runs are met, and active power at
typical rose from 10.6 to 12.0 mW.

2 Cause
=======

Not found. Three changes meet in these runs: the complementary TIA first
stage, whose NMOS gates are AC-coupled and biased through 700 kohm with
a time constant of microseconds, the skewed final LO drivers, and the
extracted core in place of its schematic. The first of them is the
suspect, since a step in the input differential after hold falls decays
over about 10 us in that stage. No run has yet separated them.

3 Status
========

Open, first attempt. The row stands in the pending list.
