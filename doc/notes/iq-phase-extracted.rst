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
the schematic core and the first TIA stage had read 0.02 to 0.22 deg. In
the third draw the I gain was 0.19 dB above Q.

2 I/Q skew of the LO windows
============================

The lo_window bench now prints iq_skew_ps, the time by which the centre
of the Q windows trails the centre of the I windows by more than a
quarter LO period. The centre of each channel is the mean of its + and -
window centres, half a period apart. Written with the high time h of
each gate line at the switch threshold, the skew is

    ((h0 + h180) - (h90 + h270)) / 4

so only the duty of the gate lines counts. A delay common to both edges
of one phase moves an I and a Q window alike and leaves no skew. A skew
of 6.4 ps is 1 deg of IF phase at 433.92 MHz, with Q leading I by more
than 90 deg for a positive skew.

3 The third draw taken apart
============================

The deck of the third gain_mismatch draw (seed 3, typical, circuit of
commit 82230a8) was rerun by hand with the LO pins, the lo_chain outputs,
the NAND outputs and the gate lines also written. It read 2.491 deg, as in
CI. The skew at each stage, from the high times at 0.9 V (1.349 V, the
switch threshold, for the gate lines), is given below.

.. list-table::
   :header-rows: 1

   * - Stage
     - Skew added (ps)
   * - bench LO buffers (kit buf_2, with their own mismatch)
     - 0.85
   * - lo_chain
     - 1.56
   * - final NAND and inverter of mixer_core
     - -0.11
   * - gate line from 0.9 V to the switch threshold
     - 0.29
   * - total at the switch threshold
     - 2.61

The lo_window measurement on the same gate lines, which keeps the worst
run of four windows, reads 3.11 ps (0.49 deg). A model that weights each
window by the conductance of its two switches, computed from the recorded
gate lines, gives 0.39 deg. The LO path therefore accounts for under
half a degree of the 2.49.

The same deck with the two TIA instances exchanged between the I and Q
nets, so that each keeps its own mismatch draw, read 1.200 deg. The TIA
share is thus about +-0.65 deg and flips with the exchange, and about
1.85 deg stays with the nets of the channel. Both runs took the bench's
50 ps step, so this split carries the step's error too.

The share that stays is mostly the gain bench's time step. With no
mismatch the same deck reads 0.896 deg on the extracted core and
-0.098 deg with a largest step of 5 ps instead of 50 ps, while its gate
lines are symmetric within 0.5 ps (note "I/Q phase error set by the gain
bench's step"). Grounding the couplings of the LO nets to rf, or to the
switch mid nodes and outputs, moved the nominal figure to -0.308 and
0.372 deg, far more than those few femtofarads can. The g270 driver's
place in the drawn core does not show, because the extraction is
capacitance only and every gate track runs the full width of the core
with the same crossings.

4 Cause
=======

Most of the 2.49 deg was the error of the gain bench's 50 ps largest
step on the extracted core, which reads 0.9 deg with no mismatch at all.
The rest was the mismatch of the two TIAs and about 0.4 deg of LO window
skew. Of the skew, the bench's LO buffers and lo_chain gave most, and
within lo_chain the 1 um devices of its NAND and first inverter.

5 Attempts
==========

A scratch deck with the bench LO drivers, lo_rail, the four lo_chain
cells and the schematic core with 95 fF on each gate line (the extracted
load), its switch outputs held by 20 ohm and 15 pF and rf by 30 ohm, was
run over seeds 1 to 16 at typical for each set of lo_chain sizes below.
The skew is split by stage as in section 3, and the current is the mean
supply current of the LO path.

.. list-table::
   :header-rows: 1

   * - lo_chain widths (um), NAND, inverters 1, 2, 3 (P/N)
     - Skew rms (ps), pins
     - lo_chain
     - mixer_core
     - total
     - Largest (ps)
     - LO path (mA)
   * - 1, 2/1, 6/3, 16/8 (first cut)
     - 1.66
     - 1.29
     - 0.26
     - 2.43
     - 4.71
     - 1.701
   * - 2, 4/2, 12/6, 32/16
     - 1.74
     - 0.80
     - 0.26
     - 2.15
     - 4.06
     - 1.921
   * - 4, 8/4, 24/12, 48/24
     - 1.86
     - 0.59
     - 0.26
     - 2.19
     - 3.65
     - 2.205
   * - 4, 8/4, 12/6, 24/12
     - 1.86
     - 0.56
     - 0.26
     - 2.13
     - 3.48
     - 1.904
   * - 4, 8/4, 12/6, 16/8
     - 1.86
     - 0.57
     - 0.26
     - 2.13
     - 3.59
     - 1.835
   * - 4, 6/3, 6/3, 16/8
     - 1.86
     - 0.60
     - 0.26
     - 2.11
     - 3.50
     - 1.762
   * - 2, 4/2, 6/3, 16/8 (chosen)
     - 1.74
     - 0.74
     - 0.26
     - 2.06
     - 3.81
     - 1.729

A wider input gate loads the bench buffer, whose own mismatch then turns
into more skew at the pins, so beyond 2 um the total no longer falls.
The chosen sizes halve the chain's share for 0.03 mA.

6 Fix and result
================

The NAND of lo_chain is 2 um (all four devices) and its first inverter
4/2, twice the first cut. lo_chain runs from vlo, which lo_rail switches
off in power-down, so no device changed here is powered in power-down.
The figures below were read with::

    signoff sim signoff/pickup_mixer.toml lo_window --corner typical --samples 3
    signoff sim signoff/pickup_mixer.toml gain_mismatch --corner typical --samples 3

on the circuit of commit 82230a8 (before) and commit 5b5c90a (after),
with -j 1 or -j 2.

The I/Q skew of the lo_window bench (ps) and the I/Q phase error of the
gain_mismatch bench (deg) over its three draws at typical are given
below.

.. list-table::
   :header-rows: 1

   * - Figure
     - No mismatch
     - Draw 1
     - Draw 2
     - Draw 3
   * - iq_skew_ps, before
     - -0.39
     - 1.16
     - 2.03
     - -0.54
   * - iq_skew_ps, after
     - -0.39
     - 0.04
     - 1.33
     - 0.12
   * - iq_phase_error_deg, before (CI run of commit c6f1aa2)
     - not run
     - 0.17
     - 0.22
     - 2.49
   * - iq_phase_error_deg, after
     - not run
     - 0.172
     - 0.065
     - 0.026

The lo_window draws are not the gain_mismatch draws of the same seed,
since the two decks hold different devices. At typical the window is
21.88% and the overlap -70.4 ps, against 21.81% and -71.9 ps before.

The third gain_mismatch draw after the fix, rerun by hand with a largest
step of 5 ps, reads 0.249 deg, with a gate-line skew of 1.55 ps of which
lo_chain now gives 0.35 ps, in agreement with that skew. Before the fix
the same draw with the same step read 0.314 deg with a skew of 2.00 ps, so
the 2.49 deg of CI was almost all the step's error. The 0.026 deg of
the bench itself lies within the error of its 50 ps step, which reaches
about 1 deg on the extracted core.

The rows at each corner on the circuit of commit 5b5c90a, read with
``signoff sim`` of the gain and lo_window benches at the three corners,
are given below. The figures before the change are in brackets, the
gains and phases from the CI run of commit c6f1aa2 and the windows from
the drawn core in the note "Adjacent conduction windows overlapped".

.. list-table::
   :header-rows: 1

   * - Corner
     - conv_gain (dB)
     - Window (%)
     - Overlap (ps)
     - iq_phase, no mismatch (deg)
   * - typical
     - 18.84 (18.73)
     - 21.88 (21.8)
     - -70.4 (-71.9)
     - 0.09 (1.03)
   * - slow_cold
     - 19.43 (19.36)
     - 21.03 (21.0)
     - -89.5 (-89.5)
     - 2.27 (0.05)
   * - fast_hot
     - 18.05 (17.88)
     - 22.61 (22.4)
     - -54.0 (-57.6)
     - 0.06 (0.25)

The stretch row iq_phase, which gates nothing, now reads 2.27 deg at
slow_cold, where the gate lines show a skew of -0.30 ps (0.05 deg). The
gain bench runs at reltol 3e-3 with the same 50 ps step. Its slow_cold
deck rerun by hand with a 5 ps step reads 0.175 deg (and 19.70 dB), so
the 2.27 deg is the bench's error rather than the circuit's. The scratch deck puts the LO path's supply
current up by 0.03 mA at typical (1.701 to 1.729 mA), about 0.05 mW.

7 Status
========

The row iq_phase_mismatch is met and leaves the pending list. Its
figure still carries the error of the gain bench's step, so any change
in the circuit can move it by up to a degree either way until that bench
takes a shorter step. The bench LO buffers, which stand for the radio's
own logic, give the largest share of the remaining LO skew (1.74 ps rms
over 16 seeds). An LO path that takes both edges of each gate line from
rising input edges, through a set-reset stage, would take the duty of its
inputs out of the skew.
