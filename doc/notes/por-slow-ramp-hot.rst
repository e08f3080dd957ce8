.. ------------------------------------------------------------------
.. por-slow-ramp-hot.rst   power-on reset missed on a slow ramp, ss hot
.. ------------------------------------------------------------------

=================================================
Power-on reset missed on a slow ramp at ss, 105 C
=================================================

1 What failed
=============

Once the start-up bench took its band from the designed current (note
"Bias current at the crossings"), the crossing ss, 1.71 V, 105 C with
the resistors and capacitors high still gave no figure::

    signoff sim records/records.toml startup --corner ss_hot_low --samples 0

The post stopped with "por_n never low while vdd rises". On both 1 ms
supply ramps por_n followed vdd from 0 V to the end (por_n over vdd at
least 0.993 above 0.2 V), while on the 10 us ramps it went low from
about 0.5 V and rose at 1.24 V. The other five crossings
released por_n at 1.17 to 1.53 V on every ramp.

2 Cause
=======

A scratch copy of the 1 ms ramp at that crossing with a 50 ns step limit
(the bench uses 0.5 us) showed the same, so the solver is not the
cause. The reset latch starts with qb high through its capacitor to vdd,
but on the 1 ms ramp qb rose to only 0.235 V at vdd = 0.34 V and then
fell. The detector node det, lifted by the diode MRT and pulled down by
the stacked devices MRE1 and MRE2 whose gate is qb, followed vdd and
set the latch at vdd = 0.44 V. With qb below half the supply all the
way up, the output inverter never drove por_n low. The coupling current
of the capacitor on a 1 ms ramp is a hundredth of that on a 10 us ramp,
and at 105 C the leakage of the latch and the diode wins against it.

3 Status
========

Not mended: the reset latch is part of the bias schematic, and a change
there has to keep every row that the bias feeds. Without a power-on
reset on a slow ramp the sequencer relies on pd being high while vdd
rises, as the datasheet's wake-up procedure asks. The crossing stays on
the pending list.
