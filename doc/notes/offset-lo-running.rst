.. ------------------------------------------------------------------
.. offset-lo-running.rst   output offset with the LO running
.. ------------------------------------------------------------------

==================================
Output offset with the LO running
==================================

1 What was seen
===============

The reported row offset_lo_running reads the differential output offset
once the LO runs, after the parked trim. In the clean-clone CI run of
commit dc37f2e its ten mismatch samples at typical read 33.6 to 53.7 mV,
four to seven times the 8 mV that the trim leaves while parked. Q read
-35 to -53 mV in every sample, so most of it was not mismatch.

2 Cause
=======

The drawn core was not symmetric between the phases. Its metal3 tracks
ran side by side, so lo0 alone lay beside the rf track (19.7 fF against
0.5 to 1.5 fF for the other phases) and lo270 beside run. Each lo0 edge
put charge on rf while a Q path conducted, which the Q channel turned
into a DC term. With no mismatch and trim code zero the gain bench read
+3.0 / -21.2 mV (I / Q) at typical, and the core_gain deck +11.1 /
-47.2 mV with the core extracted against +0.25 / +0.09 mV with its
schematic. The parked trim cannot see this term, because it arises only
while the LO switches.

3 Fix
=====

The core is redrawn with every net of one phase between two vss shields
and outside the device rows (datasheet, section "Layout and area"). The
largest difference between the phases in the extracted coupling is now
0.45 fF (coupling bench, commit c14b0aa), and the DC terms with no
mismatch and trim code zero are:

=========== ================= ==================
Corner      gain bench I / Q  core_gain I / Q
=========== ================= ==================
typical     +0.11 / -0.10 mV  +0.10 / -0.08 mV
slow_cold   -0.06 / +0.07 mV  +0.28 / +0.07 mV
fast_hot    +0.08 / -0.08 mV  +0.15 / +0.12 mV
=========== ================= ==================

These come from ``signoff sim signoff/pickup_mixer.toml gain`` and
``signoff sim signoff/mixer_core.toml core_gain`` at each corner on the
layout of commit 369e68b, the gain bench with the 20 ps largest step
that it now takes. With its former 50 ps step the gain bench read
-1.02 / +2.85 mV and 4.9 deg of I/Q phase error at typical, a step
error that 20 ps removes (see the gain bench's deck).

4 What is left
==============

``signoff sim signoff/pickup_mixer.toml trim_lo --corner typical`` on
the same layout (commit 630022a) read the ten samples below. The codes are those of the
parked trim (32 is a magnitude of zero with the sign bit set).

====== ========= ========= ====== ======
Sample I (mV)    Q (mV)    code I code Q
====== ========= ========= ====== ======
1        +7.14     +0.65      0     32
2        -4.05    -16.62      0      1
3       -23.96     +0.12      1      0
4        -1.33     +0.70      0      0
5        +0.94     +1.86      1     32
6        -0.09     -4.77     32      0
7        -8.15     -0.09     32      0
8        +0.27     +1.38      0      0
9        +5.92     -5.77     32      0
10       +3.76    -16.70     32      0
====== ========= ========= ====== ======

The worse of I and Q now reads 1.3 to 24.0 mV, against 33.6 to 53.7 mV
before. The clean-clone CI run of commit d6d1067, whose comparators took
hvt devices for the power-down current, read 2.95 to 21.38 mV over the
same ten samples, and that of commit b0cf674, which averages 24 LO
periods from 120 ns after the LO starts in place of 40 from 150 ns, read
3.09 to 21.44 mV. I and Q spread about zero with either sign, so what is left is
mismatch, and four samples still exceed 8 mV. Two sources are likely.
The TIA's input offset sees a higher noise gain at the running core's
low source impedance than at the parked core's open inputs, and
mismatch of the switches and of the LO edges makes DC from the LO. The
parked trim reads neither, which is why its codes stay at zero or one
LSB while the offset in use reaches 24 mV.

A trim that holds this offset must run with the LO released and the TIA
inputs free. Its comparators must decide on the baseband offset and not
on the LO ripple at the outputs (15.6 mV rms at typical), so their
inputs need a filter or the decision an average. The DAC's range of
about +-63 mV at the output covers the 24 mV seen, at its 2 mV LSB. An
RF input during such a trim beats through the search, so the mode needs
a stated condition on the input level.
