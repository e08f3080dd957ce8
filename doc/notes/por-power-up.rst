.. ------------------------------------------------------------------
.. por-power-up.rst   power-on reset released early or late
.. ------------------------------------------------------------------

======================================
Power-on reset released early or late
======================================

1 What failed
=============

Three versions of the power-on reset failed on the 10 us and 1 ms supply
ramps of the startup bench, read with a scratch deck that ramps the
supply into the bias cell alone:

- A skewed latch set by a diode detector released at 1.78 V at typical.
  With a wider diode it still had not released at 1.71 V at slow_cold.
- With a stronger setting device it released near 0.3 V at fast_hot,
  before the latch had a defined state.
- A detector load of 0.42 / 20 um stopped the run at slow_cold with
  "Fatal: Pclm = -0.00432268 is not positive".

2 Cause
=======

The detector load, gated at full supply, carried several microamps, so
the diode needed a large gate voltage and the trip rose near the supply.
At fast_hot the setting device leaks more below 0.3 V than the latch
PMOS can hold against, so the latch fell into the released state. The
kit's nfet_01v8 model has no valid bin at L = 20 um for that width.

3 Fix
=====

The detector load is two devices of 0.42 / 8 um in series. An lvt PMOS
holds qb high while the detector output is low, and wins against the
stacked setting devices at low supply at every corner. Once set, a PMOS
lifts the detector node to vdd, so neither the hold device nor the diode
carries current. The threshold is 1.34 to 1.37 V at typical, 1.50 to
1.53 V at slow_cold and 1.17 to 1.21 V at fast_hot.

This fix missed the slow ramp at ss, 1.71 V, 105 C. The detector load
became nfet_01v8_lvt and the latch was resized (note "Power-on reset
missed on a slow ramp at ss, 105 C"); the reset now releases between
1.256 and 1.564 V at the sign-off corners and crossings (startup,
commit b10d38d).
