.. ------------------------------------------------------------------
.. ci-time-limit.rst   CI past its 120-minute limit
.. ------------------------------------------------------------------

==============================
CI past its 120-minute limit
==============================

1 What failed
=============

The project's CI machine stopped ``.ci/run`` of commit f2f8b6d at its
limit of 7200 s, while the channel's configuration was still running.
Here the clean-clone run of commit c6de6ff (the same circuit and benches)
had taken 107.4 minutes, with 940 bench-minutes and 788 CPU-minutes of
user time on 8 cores.

2 Cause
=======

The decks ran about 2.8 times slower than when their comments were
written: typical sample 1 of the trim deck took 104 s of CPU time, where
the deck's comments give 34 s or less. Since then the rows of the
868 MHz band and the crossings had been added.

A run of the whole macro evaluates about 800 MOSFETs at each Newton
iteration. The first 52 ns of the gain deck at typical, rerun by hand
from a copy of the CI run's deck with ``rusage all`` and one thread,
took 92 s of CPU time, 67 s of it loading the devices, at 4.1 Newton
iterations a time point. 188 of those MOSFETs were the unit current
sources of the two trim DACs.

The benches with the cosim sequencer run at trtol 1, which ngspice sets
beside XSPICE devices, and their steps are short wherever the LO runs:
the function bench's runs took 55 to 58 minutes each in that CI run.
The project's own rows come after every locked row, so the 868.3 MHz
gain runs (32 minutes each) started about 57 minutes in.

3 What was tried
================

Each case below was run on a copy of the CI run's deck at typical, or
with ``signoff sim`` on a copy of the project, against the CI run of
commit c6de6ff.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Change
     - Reading
     - Taken
   * - ngspice device bypass (bypass=1), gain bench
     - DC term -346.8 mV, I/Q phase error 2.58 deg and Q gain
       23.53 dB, against 0.17 mV, 0.04 deg and 22.15 dB
     - no
   * - bypass, trim_lo sample 1
     - 40.75 mV against 12.92 mV
     - no
   * - trapezoidal integration, 40 ps step, gain bench
     - 21.85 / 22.25 dB (I / Q) and 0.40 deg, against 22.14 / 22.15 dB
       and 0.04 deg, in 13.9 against 21.8 minutes
     - no
   * - gear, 40 ps step, first 52 ns of the gain deck
     - 12361 against 12925 Newton iterations: no time saved
     - no
   * - trtol 7 (set xtrtol=7), function bench
     - ready error 7.28 mV, I/Q phase error 2.14 deg and 21.98 dB,
       against 0.68 mV, 0.26 deg and 22.19 dB, in 28.6 against 53.5
       minutes; with a 100 ps step limit 7.64 mV and 2.49 deg
     - no
   * - trtol 7, trim_lo sample 1
     - 2.75 / -18.17 mV (I / Q), against 5.43 / -12.92 mV at trtol 1,
       where reltol 1e-3 read 6.48 / -12.88 mV, in 6.6 against 13.6
       minutes
     - no
   * - trtol 7, trim sample 1
     - the same offsets to 0.002 mV in 84 against 104 s, but trim
       decisions a few tenths of a mV from the threshold follow trtol
       (note "Trim codes move with the truncation error tolerance")
     - no
   * - trtol 7, hold samples 1 and 2
     - the same offsets to 0.0004 mV
     - yes
   * - each trim DAC bit as one instance with mult
     - the first 52 ns of the gain deck in 75.8 against 98.7 s with the
       same 3169 time points; trim samples 1 and 2 in 1.8 against 2.2
       minutes a run
     - yes
   * - gain_mismatch on the gain bench's deck (reltol 3e-3, 20 ps)
     - 0.032 and 0.233 deg against 0.037 and 0.243 deg (samples 1, 2)
     - yes
   * - trim_lo averaged over 20 LO periods from 90 ns
     - the ten samples' records within 0.66 mV of the printed offsets
     - yes
   * - the 868.3 MHz gain, I/Q phase and power from the model bench's
       transistor run
     - the worse of I and Q within 0.03 dB of the gain bench at every
       corner
     - yes

4 Fix
=====

The changes marked as taken above (design review row G5). A DAC bit's
units always switch together, and the kit scales an instance's mismatch
draw by 1/sqrt(mult), so a bit made as one instance with mult keeps the
spread of its current, and a macro run evaluates 176 fewer devices. The
function, trim and trim_lo benches keep trtol 1, and no bench takes the
device bypass.

The clean-clone CI run of commit 16538b7, with these changes, took 95.5
minutes with 746 bench-minutes and 696 CPU-minutes, on a machine that
ran the ngspice test awake_smoke in 121.3 s against 76.1 s in the run of
commit c6de6ff. Its function runs at slow_cold and
fast_hot were stopped at the bench's time-out of 60 minutes, and the
one at typical took 60 minutes; the function bench now takes 120
minutes. Every other row was met in that run, and the planted faults
were caught. CI still takes more than its 45-minute aim on this machine.
