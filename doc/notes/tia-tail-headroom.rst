.. ------------------------------------------------------------------
.. tia-tail-headroom.rst   no room for an NMOS tail at 0.7 V
.. ------------------------------------------------------------------

===================================
No room for an NMOS tail in the TIA
===================================

1 What failed
=============

The first stage was to be a complementary pair with a head and a tail
current source. With the inputs at 0.7 V the NMOS pair needs a gate-source
drop that leaves almost nothing for the tail. Kit device curves at
L = 0.5 um and 3 uA/um, taken with a DC sweep of single devices at each
corner, give the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - nfet_01v8_lvt VGS
     - Tail node
     - pfet_01v8_lvt VSG
   * - typical
     - 0.60 V
     - 0.10 V
     - 0.65 V
   * - slow_cold
     - 0.66 V
     - 0.04 V
     - 0.83 V
   * - fast_hot
     - 0.54 V
     - 0.16 V
     - 0.45 V

A tail at 40 mV is a resistor, not a current source, so the NMOS half
would bring back the common-mode gain the tail was meant to remove.
Weak inversion does not help: at -40 C it takes about four decades of
current density to drop VGS by 0.25 V.

2 Cause
=======

The input common mode is fixed at 0.7 V by the switch overdrive of the
mixer core, and nfet_01v8_lvt still has a threshold near 0.6 V at
slow_cold.

3 Fix
=====

The first stage is a PMOS pair (pfet_01v8_lvt, 400/0.7) under a head
source. The head has 0.2 V of headroom at 1.71 V and -40 C, which sets
its width (1200/1). The stage-1 sinks are NMOS devices driven by the
common-mode loop, and stage 2 is the inverter pair. Note that
pfet_01v8 at L of 0.5 um or more has a threshold near 1 V in this kit,
so every analog PMOS is the lvt device.

4 Later change
==============

The first stage has since become complementary with the NMOS pair
AC-coupled to the inputs, which leaves room for the tail. The note "NMOS
half of the TIA first stage" describes that stage, and the fix above now
applies to its PMOS half only.
