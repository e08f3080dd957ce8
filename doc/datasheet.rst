.. ------------------------------------------------------------------
.. datasheet.rst   pickup_mixer pins, operation and wake-up
.. ------------------------------------------------------------------

======================
pickup_mixer datasheet
======================

1 Description
=============

pickup_mixer is a 433.92 MHz quadrature passive down-converter for the
SKY130 process. Each of its four mixer paths is a series pair of
nfet_01v8_lvt switches whose gates take two 50% LO phases a quarter period
apart, so a path conducts only while both are high, for 25% of the
period, and no AND gate is needed. The RF input is AC coupled on chip and
held at the 0.7 V common mode by 20 kohm. Two inverter-based
transimpedance amplifiers (TIAs) turn the path currents into differential
I and Q voltages. A sequencer wakes the macro from power-down and trims the
output offset of each TIA with a signed current DAC and a StrongARM
comparator before it releases the LO.

2 Pins
======

The pins are listed below.

=========================== ========== =====================================
Pin                         Direction  Function
=========================== ========== =====================================
vdd, vss                    supply     1.71 to 1.89 V, one domain
rf_in                       analog in  RF from a 50 ohm source
lo_0, lo_90, lo_180, lo_270 digital in 50% quadrature LO phases, CMOS levels
clk                         digital in 16 MHz sequencer clock
pd                          digital in power-down, active high, asynchronous
if_ip, if_in, if_qp, if_qn  analog out differential I and Q, 1 pF load each
ready                       digital out awake, trimmed and receiving
=========================== ========== =====================================

3 Operation
===========

Path I+ conducts while lo_0 and lo_270 are both high, Q+ with lo_90 and
lo_0, I- with lo_180 and lo_90, and Q- with lo_270 and lo_180. For RF above
the LO, the Q output leads the I output by 90 degrees.

In power-down the bias lines are driven to their off rails, the clock is
gated at the macro input and the LO buffers are held by their first gate,
so running LO and clock inputs draw nothing from vdd. The LO buffers and
the final LO drivers run from their own rail, vlo, which an hvt header
cuts off in power-down; their wide PMOS would otherwise leak most of the
power-down current at the fast corner.

After pd rises the supply current falls over several microseconds, as
the gates of the TIA's NMOS input pair lose the charge of their 5 pF
coupling capacitors. The table below gives the current at fast_hot
(1.89 V, 105 C), where it is highest. The first row is the powerdown
bench (signoff sim powerdown --corner fast_hot, bench of commit
8a1b3d2), the others a scratch copy of that bench as in the CI run of
commit 60173e6 with the LO started 6 us after pd rose.

=================================== ==========
After pd rises                      Current
=================================== ==========
1.2 to 1.3 us, LO running (row)      4.92 uA
1.0 to 1.5 us, LO off                4.94 uA
6.0 to 6.5 us, LO running            4.41 uA
settled, extrapolated                about 4.3 uA
=================================== ==========

4 Wake-up procedure
===================

pd must stay high until vdd has reached 1.71 V. A power-on reset holds the
sequencer in reset after power-up until pd has been high and then falls,
so a supply that ramps with pd held low starts no trim at a low supply.
The LO and the RF signal may run during the wake-up. The steps after pd
falls are given in 16 MHz clock cycles in the table below.

=========================== ====== ==========================================
Step                        Cycles Action
=========================== ====== ==========================================
Synchronise reset release   2      pd low and por_n high, clock gate open
Bias and TIA settle         16     bias on, TIA inputs held at vcm, LO parked
Trim                        12     sign, then 5 magnitude bits, I and Q together
Hold                        2      final code with the half-LSB step, LO parked
Release                     1      LO unparked
Settle                      2      ready asserted at the end
=========================== ====== ==========================================

The DAC searches on whole 2 mV steps at the output and adds half a step
after the last decision, so the residual of an ideal search lies within
1 mV. The code is held until the next power-down.

5 Layout
========

The switching core with its four final LO drivers (mixer_core) is drawn
in Magic by layout/mixer_core.tcl as one row of the four series pairs
and the drivers, with the four phase lines running the full row so that
each has the same length and crossings. The figures below come from the
sign-off of signoff/mixer_core.toml on the layout of commit 66f72e6
(LVS check). The other blocks are not drawn yet, so the macro's area is
not known.

=========================== ====================
Item                        Value
=========================== ====================
Core bounding box           210.9 um x 15.2 um
Core area                   3203 um2
Extracted wiring            1083 fF
=========================== ====================

.. image:: mixer_core_layout.png
