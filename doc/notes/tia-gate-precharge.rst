.. ------------------------------------------------------------------
.. tia-gate-precharge.rst   NMOS gate bias at wake-up and after the trim
.. ------------------------------------------------------------------

============================================
NMOS gate bias at wake-up and after the trim
============================================

1 What failed
=============

With the NMOS input pair on coupling capacitors and no precharge,
tia_wake read 11.5 mV at typical and 59.7 mV at slow_cold (limit
10 mV)::

    signoff sim signoff/pickup_mixer.toml cm_loop --corner slow_cold

A precharge switch of nfet_01v8_lvt and pfet_01v8 (1/0.15 each) with a
60 uA replica met tia_wake, but the trim bench at slow_cold (two
samples) read untrimmed offsets of 9.5 and 14.2 mV, against 1.7 to
3.6 mV on the first circuit. A scratch copy of that deck, run to 6 us
with the gate nodes saved, showed 8.0 mV between the NMOS gates while
hold was high. After the trim the Q output drifted from 0.58 mV at
2.0 us to -2.50 mV at 6 us and was still moving.

2 Cause
=======

Near 1 V at slow_cold neither half of the precharge switch conducted
well. pfet_01v8 has a threshold near 1 V in this kit, and the lvt NMOS
loses its drive to the body effect. The gates kept the differential of
the held inputs, and after hold fell they relaxed towards vbn through
the bias resistors with a time constant of about 10 us. The trim
cancelled an offset that then moved on. The bias resistors alone, with
no precharge, leave the same kind of error from the jump of the inputs
at wake-up.

3 Fix
=====

The PMOS half of each precharge switch is pfet_01v8_lvt 4/0.35. In the
same scratch run the gates stay within 0.04 mV of each other and the Q
output holds at -0.31 mV from 2 to 6 us. tia_wake is 0.27 mV at typical,
0.86 mV at slow_cold and 0.34 mV at fast_hot. Note that a change of the
input differential between hold falling and the end of the trim still
reaches the gates and decays in about 10 us. The TIA loop holds the
input differential at the input offset, so the DAC steps do not move
it.
