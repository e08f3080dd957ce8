.. ------------------------------------------------------------------
.. tia-gate-precharge.rst   wake-up error from the NMOS gate bias
.. ------------------------------------------------------------------

=====================================
Wake-up error from the NMOS gate bias
=====================================

1 What failed
=============

With the NMOS input pair on coupling capacitors, tia_wake read 11.5 mV
at typical and 59.7 mV at slow_cold (limit 10 mV). A precharge switch
made of one nfet_01v8 and a 20 uA replica brought it to 1.9 mV at
typical but left 11.7 mV at slow_cold::

    signoff sim signoff/pickup_mixer.toml cm_loop --corner slow_cold

2 Cause
=======

The gate bias resistors alone take microseconds to charge 6 pF, so
without a precharge the gates still carry the jump of the inputs from
0 V or vdd when hold falls. The tail then sits off its operating point,
and its output conductance moves the common mode. With a precharge
switch, the inputs of the vdd case fall to vcm through the coupling
capacitors and pull the gates and vbn below 0 V. A 20 uA replica
recharges the 12 pF of both gates in about 0.8 us. The nfet_01v8 switch
had 0.85 V of gate drive near 1 V at slow_cold and did not finish
either.

3 Fix
=====

Each gate is precharged to vbn by a CMOS switch (nfet_01v8_lvt and
pfet_01v8, 1/0.15) while hold is high, and the replica current is 60 uA.
tia_wake is 0.3 mV at typical, 7.3 mV at slow_cold and 0.4 mV at
fast_hot.
