.. ------------------------------------------------------------------
.. band-868.rst   the same macro in the 868 MHz band
.. ------------------------------------------------------------------

==========================
The 868 MHz band
==========================

1 One set of driver sizes
=========================

The core has no divider and no AND gate, so the question at 868.3 MHz,
the band's reference channel, is whether the LO chains and the skewed
final drivers still leave clean windows when the period halves to
1152 ps. The lo_window and gain benches were run with the LO at
868.3 MHz (signoff sim lo_window and gain --at flo=868.3e6 at each
corner, drawn core extracted, benches of commit 75dc374):

=========== ============ ============ ==================
Corner      Window (%)   Overlap (ps) Gain, worse (dB)
=========== ============ ============ ==================
typical     17.68        -84.3        17.29
slow_cold   15.47        -109.7       17.37
fast_hot    19.40        -64.5        16.84
=========== ============ ============ ==================

The gaps between adjacent windows are those of 433.92 MHz (the skew is
a time, not a share of the period), and the windows stay under 25% with
no overlap. They are shorter than at 433.92 MHz (20.4 to 22.2%), since
the gate edges take the same time out of a shorter period, and the gain
is 1.2 to 2.0 dB under that of 433.92 MHz (18.88, 19.38 and 18.00 dB in
the clean-clone CI run of commit b0cf674), still 0.84 dB over the 16 dB
row at the worst corner. One set of driver sizes serves both bands, so
the macro has no band input and the layout is unchanged.

2 The step of the LO benches
============================

The gain bench's 20 ps largest step was chosen at 433.92 MHz (note
"I/Q phase error set by the gain bench's step"). At 868.3 MHz it is
twice the share of the LO period, and at typical it read 16.96 dB,
against 17.29 dB with 10 ps and 17.36 dB with 5 ps (signoff sim gain
--corner typical --at flo=868.3e6, scratch copies of the deck with the
step set). The gain bench and the model bench's transistor gain run
now take a largest step of the same share of the LO period at any LO
frequency: 20 ps at 433.92 MHz and 10.0 ps at 868.3 MHz. With 20 ps the
model bench read a gain error of 0.93 dB at typical, with 10 ps 0.60 dB.
The gain_mismatch bench runs the gain bench's deck, so it takes the same
steps.

3 Passive parts at 868.3 MHz
============================

The reactances below come from the kit capacitors as an AC run of
ngspice reads them at typical (cap_mim_m3_1, 50 x 50 um 5.03 pF, 86 x
86 um 14.84 pF, 47 x 47 um 4.45 pF; scratch deck, not kept):

============================== =========== =========== ===========
Part                           433.92 MHz  868.3 MHz   Against
============================== =========== =========== ===========
rf coupling, 4 x 5.03 pF       18.2 ohm    9.1 ohm     50 ohm + Ron
TIA input cap, 14.84 pF each   24.7 ohm    12.4 ohm    (Rs + Ron) / w
rf bias, 20 kohm to vcm        20 kohm     20 kohm     50 ohm
============================== =========== =========== ===========

The coupling capacitor's reactance halves, which the channel model
carries (its path impedance takes the reactance at the LO frequency),
and the path loses about 0.1 dB less of the tone than at 433.92 MHz. The TIA input
capacitors short the LO-rate currents at the baseband nodes twice as
well, against a path of about 400 ohm, and the 20 kohm bias loads the rf
node by 0.25% in both bands. None of them is changed.

4 Noise estimate
================

The noise bench's estimate took an ideal 25% window and a fixed 40 ohm
switch, so it had no LO frequency in it. It now takes the window share
w and the switch resistance Ron from the model bench's short LO run of
the drawn core at the run's LO frequency, and puts (Rs + Ron) / w in
each TIA input's source network, with the window's fundamental
(2 / pi) sin(pi w) in the conversion. At 433.92 MHz the estimate moved
from 7.09, 5.77 and 8.54 dB to 7.28, 6.49 and 8.62 dB at typical,
slow_cold and fast_hot (w of 21.9 to 22.4% and Ron of 40 to 58 ohm in
place of 25% and 40 ohm), and at 868.3 MHz it reads 7.89, 7.65 and
9.04 dB (signoff sim noise at each corner with and without --at
flo=868.3e6, commit 75dc374). It stays an estimate from .noise.

5 Power
=======

The awake macro's power rises with the LO path's switching, which
doubles with the LO frequency. The gain runs of the clean-clone CI run
of commit 08dc93b read 12.24, 8.62 and 16.43 mW at typical, slow_cold
and fast_hot at 433.92 MHz, and 16.11, 12.01 and 20.92 mW at 868.3 MHz.
The row active_power_868 holds typical to 20 mW, as the specification's
active_power row does at 433.92 MHz; at fast_hot the 868.3 MHz figure is
0.92 mW over that figure, which no row holds.
