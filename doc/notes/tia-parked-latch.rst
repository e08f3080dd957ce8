.. ------------------------------------------------------------------
.. tia-parked-latch.rst   parked TIA latched high without the bleeds
.. ------------------------------------------------------------------

==========================================
Parked TIA latched high without the bleeds
==========================================

1 What failed
=============

With the complementary first stage and no bleed, tia_loop and cm_loop at
slow_cold found the parked cell with both outputs and both inputs at
1.61 V. Both stage-2 inputs sat at 0.66 V, ncm at 0.19 V, and the loop
measurements stopped on a positive loop at 1 kHz::

    signoff sim signoff/pickup_mixer.toml tia_loop --corner slow_cold

2 Cause
=======

With the inputs high the PMOS pair is off. The OTA turns the tail off,
so the NMOS pair carries nothing either, and no current is left to lift
the stage-2 inputs. The operating point is the latch described in the
note "TIA latched at a rail with hold asserted".

3 Fix
=====

A PMOS bleed from pbias feeds each stage-2 input again, now 10 uA
(20/1) because the tail no longer has to match a fixed share. The parked
cell comes out at its operating point at every corner.
