.. ------------------------------------------------------------------
.. tia-output-cm-vcm.rst   TIA output common mode above vcm
.. ------------------------------------------------------------------

================================
TIA output common mode above vcm
================================

1 What failed
=============

With the tail at 9 x MDA, vcm_loop at fast_hot stopped on its operating
point check. In the hold case vcm was 1.017 V, against 0.784 V in the
free case, with the TIA outputs 30 mV above it::

    signoff sim signoff/pickup_mixer.toml vcm_loop --corner fast_hot

With the tail at 7.5 x MDA the outputs sat 51 mV under vcm at typical,
which costs output swing at slow_cold. With 15 x MDA, sized for an OTA
current of 40 uA where MDA carries 80 uA, the output common mode was
0.87 V.

2 Cause
=======

The OTA has little gain from sense to ncm (about 0.4), so a tail that
does not match head plus bleeds at an OTA balance moves the output
common mode by tens of millivolts. Outputs above vcm drive current
through Rf and the hold switches into vcm, and the NMOS follower of the
vcm buffer cannot sink it.

3 Fix
=====

The tail is 166/0.5 (8.3 x MDA). A scratch transient of one TIA with
360 ohm from each input to an ideal 0.7 V puts the outputs at 0.696,
0.686 and 0.702 V at typical, slow_cold and fast_hot, against 0.694,
0.686 and 0.698 V for the first circuit, so the output swing is not
reduced. In the vcm_loop hold case at fast_hot the outputs now sit
3.6 mV under vcm (0.784 V) and vcm_loop reads 57.6 degrees.
