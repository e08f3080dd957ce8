.. ------------------------------------------------------------------
.. tia-latch.rst   TIA latched at a rail with hold asserted
.. ------------------------------------------------------------------

========================================
TIA latched at a rail with hold asserted
========================================

1 What failed
=============

In the first cut two thirds of each stage-1 sink was a fixed mirror from
ibias and one third was driven by the common-mode OTA. At slow_cold the
operating point of the parked cell came out with both outputs at vdd and
the inputs above 1.2 V, and a DC sweep of hold from vdd to 0 V stayed in
that state, so hold could not pull the cell out of it. Both were scratch
ngspice runs of the cell with its loads, at slow_cold.

2 Cause
=======

With the inputs high the PMOS pair is off, the fixed sinks pull the
stage-2 inputs low and the outputs go high, and Rf keeps the inputs high.
The OTA can only turn its own share of the sinks off, and the fixed share
alone holds the latch. The hold switches, 4 um wide at first, could not
pull the inputs down against the current that a railed output drives
through Rf into them and the 200 ohm output of the vcm source.

3 Fix
=====

Every stage-1 sink is now driven by the OTA, and a fixed 20 uA PMOS bleed
feeds each stage-2 input. With the outputs high the OTA turns every sink
off and the bleed lifts the stage-2 inputs, and with the outputs low the
sinks reach twice their nominal current, more than the head can supply.
Neither rail can hold, and the operating point now comes out right at
every corner without node sets. The hold switches are 10/0.15 lvt.
The wake-up cases of cm_loop start the inputs at 0 V and at vdd and are
read at the sign decision, 62.5 ns after hold falls::

    signoff sim signoff/pickup_mixer.toml cm_loop --corner slow_cold

A scratch run with hold kept low also recovers from both rails.

The bleeds are 10 uA in the complementary first stage that replaced this
one, and the note "Parked TIA latched high without the bleeds" covers the latch
cases of that stage.
