.. ------------------------------------------------------------------
.. vcm-buffer.rst   vcm output resistance and wake-up time
.. ------------------------------------------------------------------

======================================
vcm output resistance and wake-up time
======================================

1 What failed
=============

With a 20 / 0.5 um output device, a 20 uA load step on vcm gave 23 ohm
at typical but 308 ohm at fast_hot (500 ohm for a sinking step). With a
1 pF Miller capacitor vcm took 1.07 us after en to come within 1% at
fast_hot, longer than the bias start-up it should follow.

2 Cause
=======

At fast_hot the output device needs little gate drive, so the first stage
output sat at 0.82 V, within 0.4 V of the tail, and the input device on
that side left saturation. At wake-up the first stage must pull the
output gate from vdd through the Miller capacitor with its 4 uA tail
before vcm moves at all. A 10 uA tail moved vcm by up to 70 mV at
fast_hot for the same headroom reason, and a source follower to lift vcm
early gained nothing, since the delay is in the first stage.

3 Fix
=====

The output device is 20 / 1 um pfet_01v8, which keeps the first stage
output between 0.29 and 0.65 V over the corners, and the Miller
capacitor is 0.5 pF. The output resistance is 40, 96 and 122 ohm at
typical, slow_cold and fast_hot, a 10 uA step overshoots by 7%, and vcm
is within 1% 712 to 799 ns after en. That is within the 1 us settle step
of the sequencer but not within the 0.5 us design target of the current
outputs.
