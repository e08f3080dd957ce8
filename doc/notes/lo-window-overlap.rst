.. ------------------------------------------------------------------
.. lo-window-overlap.rst   adjacent conduction windows overlapped
.. ------------------------------------------------------------------

======================================
Adjacent conduction windows overlapped
======================================

1 What failed
=============

With the first sizes of the final LO drivers (NAND pull-ups 6 um, series
NMOS 8 um, inverter 48/24) every gate line was high for more than half an
LO period at the switch threshold, so each path opened before the one
ahead of it had closed. The lo_window bench, run on the schematic of
commit 86a9244 with ``signoff sim`` at each corner, read the figures
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate high (% of period)
     - Window (% of period)
     - Overlap (ps)
   * - typical
     - 53.4
     - 28.4
     - 79.3
   * - slow_cold
     - 54.9
     - 29.9
     - 113.6
   * - fast_hot
     - 53.1
     - 28.1
     - 70.6

While two adjacent paths conduct together, the I and Q TIA inputs are
tied together through rf.

2 Cause
=======

The falling edge of a gate line follows the rising edge of the NAND
output, which its 6 um pull-up drives into the 72 um of inverter gate.
That edge was about three times slower than the opposite one, so the gate
fell late on every cycle.

3 Fix
=====

The NAND pull-ups are 24 um (nf 4), the inverter is 40/32 (nf 8 and 4),
and the series NMOS stays at 8 um, so the gate line now falls faster than
it rises. The threshold is the gate voltage at which a replica switch
(source at 0.7 V, 50 mV across it) carries 53 uA. The figures below were
read from the schematic of commit 311438c with::

    signoff sim signoff/pickup_mixer.toml lo_window --corner typical,slow_cold,fast_hot

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold (V)
     - Gate high (% of period)
     - Window (% of period)
     - Overlap (ps)
   * - typical
     - 1.349
     - 48.0
     - 23.0
     - -45.7
   * - slow_cold
     - 1.444
     - 48.0
     - 23.0
     - -46.4
   * - fast_hot
     - 1.243
     - 48.3
     - 23.3
     - -40.2

The narrower window costs about 1 dB of conversion gain at every corner.
The gain bench on the schematic of commit 311438c reads 18.94, 19.82 and
17.78 dB at typical, slow_cold and fast_hot, against 19.94, 20.81 and
18.80 dB in the CI run of commit 257834c.

With the drawn core of commit 44d37a0 (extracted capacitance, about
95 fF on each gate line), the same command reads windows of 21.8, 21.0
and 22.4% and overlaps of -71.9, -89.5 and -57.6 ps at typical,
slow_cold and fast_hot.
