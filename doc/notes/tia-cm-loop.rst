.. ------------------------------------------------------------------
.. tia-cm-loop.rst   common-mode loop read positive, then short of margin
.. ------------------------------------------------------------------

===========================================
TIA common-mode loop: sign and phase margin
===========================================

1 What failed
=============

Opened at the OTA input alone, the common-mode loop read 30 dB of
positive feedback at DC, although the cell settled at its operating
point. Once both loops were opened together (below), the first cut had
46 to 50 degrees of margin near 130 MHz, and 40 degrees at slow_cold as
cm_loop reads it. Both came from scratch decks that broke the loop
with series sources inside a copy of the cell.

2 Cause
=======

The common mode has two loops through stage 2. The sense loop (sense
resistors, OTA, stage-1 sinks) is negative. The loop through Rf and Cf,
the inputs and the pair is positive, about +30 dB at DC and above unity
to about 4 MHz, because the stage-1 sinks are current sources. Opening
the sense loop alone leaves the positive loop closed in its forward path,
which puts a right-half-plane pole there and turns the sign. The net loop
(a Nyquist count at the shared stage) is negative by about 45 dB.

The margin was short because the OTA crossed over near 130 MHz, where the
sense-node pole and the stage-2 output pole add their lag.

3 Fix
=====

cm_loop opens each loop where it passes a gate (the OTA input, the TIA
inputs) and combines the two loop products a and b into the loop at the
shared stage, 1 - (1 - a)(1 - b) / (1 - ab), whose sign and margin it
prints. The OTA pair has two tails with 2 kohm between their sources,
which halves its transconductance, and 200 fF across each sense resistor
cancels the sense-node pole. The net loop now crosses over at 80 to
90 MHz with 62 to 67 degrees at the three corners::

    signoff sim signoff/pickup_mixer.toml cm_loop --corner slow_cold
