.. ------------------------------------------------------------------
.. tia-leakage.rst   TIA power-down leakage at fast_hot
.. ------------------------------------------------------------------

==================================
TIA power-down leakage at fast_hot
==================================

1 What failed
=============

With en low, ibias at zero and every bias line at its off rail, one TIA
drew 2.5 uA at fast_hot (1.89 V, 105 C) in a scratch operating point.
Two TIAs alone would then take the whole 5 uA of the power-down limit.

2 Cause
=======

The stage-2 PMOS devices (pfet_01v8_lvt 24/0.5) leak 0.84 uA each with
their gates at vdd, through the NMOS devices that power-down turns on.
The OTA tails (160/1 lvt) leak 0.4 uA each through the OTA pair into the
ncm pull-down.

A PMOS switch in the supply of the stage-2 PMOS devices and the OTA
tails was tried first. Its 35 mV drop moved the tails against their
pbias reference, they lost 40 % of their current, and the cell found a
latched operating point at typical. With every lvt PMOS behind the
switch the mirrors agreed again, but the switch, 400 um wide for a small
drop, leaked 0.23 uA itself and left the switched rail 30 mV below vdd,
so the cell still drew 1.2 uA.

3 Fix
=====

An NMOS switch (80/0.15, gate en) sits in the source of the stage-2 NMOS
devices, and a PMOS switch (20/0.15, gate enb) sits in the drain of each
OTA tail, so no mirror sees a drop in its source. One TIA now draws
0.26 uA at fast_hot.
