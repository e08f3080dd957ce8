.. ------------------------------------------------------------------
.. tia-nmos-input.rst   NMOS half of the TIA first stage
.. ------------------------------------------------------------------

==================================
NMOS half of the TIA first stage
==================================

1 What failed
=============

The first stage had a PMOS pair under a head source, with NMOS sinks
driven by the common-mode loop. The sinks carried the whole stage
current and gave no gain. A noise run on that circuit (``.noise`` with
per-device summary, scratch copy of the noise deck at typical) put
51 nV/rtHz at the differential output on each sink, 46 nV/rtHz of it
flicker noise at 2 MHz, against 14 nV/rtHz from each input device.

A complementary pair with the NMOS gates on the inputs was tried next,
with an NMOS tail driven by the common-mode loop. The tail node sat at
0.15 V at typical, and a single nfet_01v8_lvt 240/0.5 at 1.3 uA/um, gate
at 0.656 V, left its source at 0.04 V at slow_cold. The note "No room for
an NMOS tail in the TIA" gives the same result from device curves. A
native device (nfet_03v3_nvt, 120/0.5) sits the other way: its source
follows the gate to 0.67 V at typical and 0.70 V at fast_hot, which
leaves it in triode under a stage-2 input at 0.72 V.

2 Cause
=======

The input common mode is set to 0.7 V by the switch overdrive of the
mixer core, and the stage-2 input sits near 0.72 V. No NMOS in the kit
has a threshold that fits between those two levels and vss at every
corner.

3 Fix
=====

The NMOS pair (nfet_01v8_lvt 240/0.5) takes the inputs through 5 pF
MIM capacitors, and its gates are biased from a replica: 60 uA from
pbias into a diode-connected copy of the input device (45/0.5) over
5 kohm. The tail follows the replica source, at 0.31 to 0.38 V over the
corners, so the tail (nfet_01v8 166/0.5, driven by ncm) stays a current
source and the NMOS pair keeps about 0.4 V across it. At DC the NMOS pair is a cascoded
sink and the PMOS pair sets the offset and the trim. At IF both pairs
give gain, and the NMOS pair adds 6.4 mS to the 3.9 mS of the PMOS
device at typical. The noise bench at typical reads 15.30 dB on the
first circuit (commit 7a61673) and 7.09 dB on this one::

    signoff sim signoff/pickup_mixer.toml noise --corner typical
