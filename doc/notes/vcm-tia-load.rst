.. ------------------------------------------------------------------
.. vcm-tia-load.rst   vcm settling with the TIA inputs in hold
.. ------------------------------------------------------------------

========================================
vcm settling with the TIA inputs in hold
========================================

1 What failed
=============

The startup bench loads vcm with its real next stages: the vcm pins of
both TIAs, held with hold high as in the settle step, and the rf bias
resistor with the 20 pF coupling capacitor to a 50 ohm source. The
current outputs still settled in 89 to 271 ns, but vcm missed the
1000 ns row at every corner. The figures were printed by
``make netlist && signoff sim signoff/pickup_mixer.toml startup --corner C -j 1``.

The table below gives vcm_settle_ns (release case) of the first buffer,
a two-stage amplifier with a PMOS output and a 2:1 feedback divider.

=========  =======  =============
Corner     vcm (V)  vcm_settle_ns
=========  =======  =============
typical    0.702    1769
slow_cold  0.664    1410
fast_hot   0.736    1471
=========  =======  =============

With the former stand-in load (20 pF and 20 kohm to ground) the same
figure was 712 to 799 ns.

2 Cause
=======

With hold high, the two 86 x 86 um input capacitors of each TIA sit on
vcm through the hold switches, about 60 pF in all, three times the
stand-in. At typical the first stage needed about 230 ns to pull the
output gate from vdd before the output device conducted. vcm then slewed
at 200 to 300 uA, overshot to 0.817 V and rang near 1 MHz. The loop gain,
opened at the feedback input with the bench loads in place, crossed unity
at 0.82 to 0.99 MHz with 40 to 45 degrees of margin (80 degrees with hold
low), because the output pole, set by about 40 uA in the output device
and 60 pF, sat close to the crossover.

Sizing within that topology did not help. The best of eight trials
(150 uA sink, 100 / 1 um output device, 8 uA tail, 1 pF) gave 1037 to
1104 ns.

3 Fix
=====

The buffer is now an lvt NMOS follower inside a unity-gain loop
(the note "vcm output resistance, wake-up time and offset" gives the circuit). The follower charges the input
capacitors on gate overdrive, and a series RC on its gate adds a zero
near 6 MHz that offsets the output pole, so the loop crosses over at 4.0
to 4.4 MHz with hold high. vcm comes within 1% about 200 ns after the
current reference is up and overshoots its final value by at most 2 mV.

The table below gives the startup figures of the new buffer.

=========  =======  =============  ===========
Corner     vcm (V)  vcm_settle_ns  settle_ns
=========  =======  =============  ===========
typical    0.698    318            127
slow_cold  0.656    470            267
fast_hot   0.739    230            85
=========  =======  =============  ===========

At slow_cold more than half of the 470 ns is the start of the current
reference. The current outputs settle 3 to 4 ns sooner than before,
because the mirror line d2 drives fewer gates, and the power-on reset
thresholds are unchanged within 1 mV. Six mismatch draws at each corner
moved vcm_settle_ns by less than 20 ns.

The loop was opened at the feedback gate by a series source in a scratch
copy of the startup deck, with the supplies steady and en high. The
table below gives crossover and phase margin for both hold states.

=========  ==================  ==================
Corner     hold high           hold low
=========  ==================  ==================
typical    4.16 MHz, 70 deg    7.15 MHz, 116 deg
slow_cold  4.39 MHz, 85 deg    7.59 MHz, 125 deg
fast_hot   3.99 MHz, 56 deg    7.22 MHz, 106 deg
=========  ==================  ==================

The gain margin is at least 27 dB with hold high and 14 dB with hold
low. The lowest margin over six mismatch draws at fast_hot was
53 degrees.
