.. ------------------------------------------------------------------
.. bias-startup.rst   reference held in a wrong state by its start-up
.. ------------------------------------------------------------------

===========================================
Reference held in a wrong state by start-up
===========================================

1 What failed
=============

The first start-up circuit pulled the mirror gate line d2 to vss through
an NMOS while a sense node said the core was off. In a transient of the
core with its four loads the output read 128 uA at typical and 115 uA at
slow_cold, with g1 at 0.38 V and the sense node still high.

A second version lifted d1 with a PMOS whose gate was a node pulled up
by a copy of the reference current and down by a long NMOS. The NMOS,
gated by en at full supply, sank more than the 2 uA copy, so the start-up
stayed on and shifted the operating point.

2 Cause
=======

In the first version the start-up device was strong enough to pull d2
below g1, so the follower MN2 could not raise g1 to the voltage that
turns the sense off. The circuit settled in a state with large current
and the start-up still on. In the second, a long NMOS at 1.8 V of gate
drive still carries microamps.

3 Fix
=====

The sense is an inverter on g1 whose pull-up is a small pfet_01v8_hvt.
While the core is off g1 is at 0 V and the node k is high, and a weak
NMOS follower lifts d1. Once g1 rises the hvt device is below threshold
and k falls, so the start-up draws no static current. The start-up is cut
and k held low in power-down. Settling from en rising is 130 ns at
typical and 276 ns at slow_cold.
