.. ------------------------------------------------------------------
.. vcm-buffer.rst   vcm output resistance, wake-up time and offset
.. ------------------------------------------------------------------

==============================================
vcm output resistance, wake-up time and offset
==============================================

1 What failed
=============

The first buffer was a two-stage amplifier with a PMOS output device and
a 2:1 feedback divider. With a 20 / 0.5 um output device, a 20 uA load
step on vcm gave 23 ohm at typical but 308 ohm at fast_hot (500 ohm for a
sinking step). With a 1 pF Miller capacitor vcm took 1.07 us after en to
come within 1% at fast_hot, and 1.4 to 1.8 us once the TIA inputs loaded
it (note "vcm settling with the TIA inputs in hold").

The follower buffer that replaced it first had 20 to 25 dB of DC loop
gain, and vcm sat 24 mV below vref at slow_cold and 15 mV above it at
fast_hot. A PMOS mirror with L = 4 um raised the gain but cut the phase
margin with hold high to 48 degrees at fast_hot. Both were read from the
operating point and the opened loop of a scratch copy of the startup deck.

2 Cause
=======

In the first buffer the output device needed little gate drive at
fast_hot, so the first stage output sat within 0.4 V of the tail and one
input device left saturation. At wake-up the first stage had to pull the
output gate from vdd through the Miller capacitor with a 4 uA tail before
vcm moved at all.

In the follower buffer the input pair is degenerated, so a fractional
error in the output mirrors appears at the input multiplied by half the
linear range of the pair (0.55 V in the first version). The NMOS mirror
copies worked with drain voltages up to 0.6 V away from their diodes, and
at slow_cold the PMOS mirror output had 0.36 V across it against 0.8 V on
its diode. The L = 4 um PMOS mirror put its pole within a decade of the
4 MHz crossover.

3 Fix
=====

vref is taken from 14 of the 36 divider units (0.389 vdd), and the
buffer runs at unity gain, so the feedback divider is gone. A PMOS pair
with split 5 uA tails and 42 kohm between its sources drives the gate of
an 80 / 0.15 um nfet_01v8_lvt follower through a PMOS mirror (up) and an
NMOS mirror (down). The NMOS copies are cascoded from the 24-unit tap,
which brings their drains near their diodes, the degeneration now leaves
0.3 V of linear range, and the PMOS mirror has L = 2 um. The follower gate
carries 0.65 pF in series with 39 kohm. Two copies of the pair diodes sink
a fixed 55 uA from vcm, because the pair currents always add up to the
two tails. In power-down the divider is cut at the top, so vref and the
cascode gate fall to vss with the follower gate and the NMOS mirror gates,
and the PMOS mirror gate goes to vdd.

The output impedance was read from a 1 A AC current into vcm with the
loop closed, in the same scratch deck. The table below gives it with hold
high and with hold low, beside the static error against 0.389 vdd and the
supply current of the whole bias cell (release case, over the last
100 ns and before en rises).

=========  ===========  ===========  =======  ======  ========
Corner     1 kHz (ohm)  2 MHz (ohm)  vcm      idd on  idd off
           high / low   high / low   error
=========  ===========  ===========  =======  ======  ========
typical    11 / 12      228 / 235    -2.2 mV  152 uA  0.001 uA
slow_cold  11 / 14      158 / 183    -9.4 mV  165 uA  0.000 uA
fast_hot   12 / 12      320 / 293    +3.6 mV  144 uA  0.13 uA
=========  ===========  ===========  =======  ======  ========

The remaining error at slow_cold comes from the PMOS mirror, whose output
has 0.36 V across it against 0.8 V on its diode. L = 3 um halved it but
cost 5 degrees of margin at fast_hot.

Measured the same way, the first buffer read 1.6 kohm (hold high) and
3.0 kohm (hold low) at 2 MHz at typical, and the bias cell drew 129, 136
and 126 uA active and up to 0.066 uA in power-down. Above the crossover
the output impedance rises towards 1/gm of the follower and peaks at
0.6 kohm with hold high and 1.5 kohm with hold low at fast_hot. Six
mismatch draws at typical spread vcm from 0.690 to 0.709 V.
