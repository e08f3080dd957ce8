.. ------------------------------------------------------------------
.. comparator-leakage-offset.rst   comparator offset high at fast_hot
.. ------------------------------------------------------------------

==================================
Comparator offset high at fast_hot
==================================

1 What failed
=============

The first comparator, with the input pair at 8 / 8 um and every PMOS at
L = 0.15 um, read an offset sigma of 0.75 mV at typical but 1.04 mV at
fast_hot, over the 1.0 mV design target::

    signoff sim signoff/pickup_mixer.toml comparator --corner fast_hot --samples 30

2 Cause
=======

A 10 mV source in series with one gate at a time, with the bisection of
the bench, gave the input-referred shift of each device. At fast_hot the
reset PMOS on node p moved the trip point by 0.37 mV and a cross-coupled
PMOS by 0.51 mV, against 0.21 mV and 0.18 mV at typical. A pfet_01v8 of
L = 0.15 um has a threshold near 0.2 V at ff and 105 C, so the reset
devices leak into p and q while the pair integrates. A smaller reset
device helped little, because its threshold spread grows as its leakage
falls.

3 Fix
=====

The reset devices on p and q are 2 / 0.5 um, whose shift fell below the
bisection step. The cross-coupled PMOS are 4 / 0.35 um and the
cross-coupled NMOS 2 / 1 um. The sigma is now 0.58 mV at all three
corners with the same seeds.
