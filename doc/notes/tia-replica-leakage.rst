.. ------------------------------------------------------------------
.. tia-replica-leakage.rst   power-down leakage of the gate-bias replica
.. ------------------------------------------------------------------

============================================
Power-down leakage of the gate-bias replica
============================================

1 What failed
=============

One TIA in power-down drew 1.955 uA at fast_hot, against 1.652 uA for
the first circuit, in a scratch transient of the cell alone (en, hold
and vcm at 0 V, inputs to vss through 1 Mohm, average over 3 to 4 us).
Two TIAs would have added 0.6 uA to the 4.23 uA of pd_current.

2 Cause
=======

The replica source (pfet_01v8_lvt 120/1) leaks through the diode-connected
replica to vss with its gate at vdd. A pfet_01v8 switch (4/0.15) in its
drain still let 0.10 uA through at 105 C.

3 Fix
=====

The switch is pfet_01v8_hvt (4/0.15, gate enb). The same run gives
1.653 uA, within 1 nA of the first circuit.
