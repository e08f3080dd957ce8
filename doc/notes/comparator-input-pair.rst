.. ------------------------------------------------------------------
.. comparator-input-pair.rst   PMOS comparator pair has no headroom
.. ------------------------------------------------------------------

=================================
PMOS comparator pair has no room
=================================

1 What failed
=============

A PMOS input pair was the first choice for the StrongARM comparator,
since its inputs sit near 0.7 V. A DC sweep of pfet_01v8 (W = 4 um) at a
fixed drain current of 1 uA per square gave the source-gate voltages
below, at each corner's own supply and temperature.

=========== ======= ======= =======
L (um)      typical slow    fast
=========== ======= ======= =======
0.15        0.76 V  1.00 V  0.44 V
0.5         1.11 V  1.23 V  0.97 V
1           1.15 V  1.26 V  1.03 V
=========== ======= ======= =======

A pair of the area that matching asks for (L of several um) needs its
source at 0.7 + 1.26 = 1.96 V at slow_cold, above the 1.71 V supply,
before the tail switch takes any voltage.

2 Cause
=======

The kit's pfet_01v8 has a threshold near 1 V once L reaches 0.5 um, and
its mobility is low. pfet_01v8_lvt has room but a matching constant of
10.9 mV um, against 3.36 mV um for nfet_01v8.

3 Fix
=====

The comparator uses an nfet_01v8 pair under a tail switch. At slow_cold
the pair sees about 0.1 V of overdrive and works near weak inversion,
which raises its gm/I and divides the latch offset further. The same
threshold sets the choice of pfet_01v8_lvt for the bias mirrors.

4 Later change
==============

The inputs do not sit at 0.7 V at every corner: the TIA outputs sit at
0.605 V at slow_cold, and there the nfet_01v8 pair made no decision in
the clock's high phase. The pair is now nfet_01v8_lvt; see the note "The
trim runs to full scale at slow_cold".
