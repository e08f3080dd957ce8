.. ------------------------------------------------------------------
.. iq-phase-extracted.rst   I/Q phase error with the extracted core
.. ------------------------------------------------------------------

======================================
I/Q phase error of the extracted core
======================================

1 What failed
=============

The CI run of commit c6f1aa2 read iq_phase_mismatch at 0.17, 0.22 and
2.49 deg over its three mismatch draws, against its 2 deg row, and the
nominal gain bench read 1.03 deg at typical. The gain_mismatch bench on
the schematic core and the first TIA stage had read 0.02 to 0.22 deg.

2 Cause
=======

Not found. The drawn core is not symmetric in one place: the g270 driver
sits beside its Q- switch and far from its I+ switch, unlike the other
three drivers. A layout with vss tracks beside the outputs read more
phase error still and was taken back. The complementary TIA stage also
changes the impedance that the core sees. No run has yet separated these.

3 Status
========

Open, first attempt. The row stands in the pending list.
