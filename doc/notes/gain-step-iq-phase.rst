.. ------------------------------------------------------------------
.. gain-step-iq-phase.rst   I/Q phase set by the gain bench's time step
.. ------------------------------------------------------------------

==============================================
I/Q phase error set by the gain bench's step
==============================================

1 What failed
=============

With no mismatch, the deck of the gain_mismatch bench (reltol 1e-3,
largest step 50 ps) read an I/Q phase error of 0.896 deg on the extracted
core and 0.045 deg on the schematic core at typical. The four gate lines
recorded in the same extracted run were symmetric: their I/Q skew at the
switch threshold was -0.48 ps, which is -0.075 deg at the IF. The runs
were the bench's deck from ``signoff sim`` on the circuit of commit
82230a8, rerun by hand with the gate lines also written and, for the
schematic case, the core's subcircuit replaced by its netlist.

Changes to the extracted netlist that cannot move the phase by more than
a few thousandths of a degree moved it by up to 1.2 deg, as the table
below shows. In each case the coupling capacitors named were moved to
ground on both sides, so every node kept its capacitance.

.. list-table::
   :header-rows: 1

   * - Extracted core, no mismatch, typical
     - I/Q phase error (deg)
     - I gain (dB)
     - Q gain (dB)
   * - as extracted
     - 0.896
     - 19.041
     - 19.043
   * - LO nets to rf coupling grounded (17 capacitors)
     - -0.308
     - 18.960
     - 18.989
   * - LO nets to switch mid nodes and outputs grounded (111 capacitors)
     - 0.372
     - 18.926
     - 18.981
   * - as extracted, largest step 5 ps
     - -0.098
     - 19.089
     - 19.119

The gain bench itself (reltol 3e-3, the same step) read 1.03, 0.05 and
0.25 deg at typical, slow_cold and fast_hot in the CI run of commit
c6f1aa2, and 0.09, 2.27 and 0.06 deg on the circuit of commit 5b5c90a,
whose only change is in the first two stages of lo_chain. The lo_window
bench, with a 5 ps step, reads gate-line skews of -0.39, -0.30 and
-0.34 ps on that circuit, that is 0.06 deg or less.

2 Cause
=======

The largest step of 50 ps is long against the edges of a conduction
window, and the charge that each switch pair passes at those edges is
integrated on the simulator's grid. The likely mechanism is that the step
control lands differently on each window of the extracted core, which has
many more nodes than the schematic, so each window's charge carries its
own error and the difference shows up as I/Q phase. One degree of IF phase
is 6.4 ps of window timing at 433.92 MHz.

3 Fix
=====

Not made here, since the gain benches are shared by other rows. With a
largest step of 5 ps the same deck reads -0.098 deg, in agreement with the
gate lines, and took about 22 minutes against 14. The gain_mismatch bench
needs a largest step of 5 ps (or a longer one proven equal to it) before
its figure can judge the I/Q phase of the drawn core.

gain_mismatch took 5 ps and then 10 ps. The typical sample 1 draw of the
CI run of commit 8678dcd, rerun from its own deck with the step changed,
reads as follows.

.. list-table::
   :header-rows: 1

   * - Largest step
     - I/Q phase error
     - Gain I / Q
     - CPU time, loaded machine
   * - 5 ps (CI run)
     - 0.162 deg
     - 18.99 / 18.96 dB
     - about 1240 s
   * - 10 ps
     - 0.172 deg
     - 18.98 / 18.94 dB
     - 750 s
   * - 20 ps
     - 0.168 deg
     - 18.88 / 18.82 dB
     - 609 s

The 10 ps step stays within 0.01 deg and 0.02 dB of 5 ps, while 20 ps
loses 0.13 dB of gain, so gain_mismatch took 10 ps. It now runs the gain
bench's own deck (design review row G5).

4 The gain bench on the shielded core
=====================================

Once the core was redrawn with its phase nets between vss shields, the
gain bench at its 50 ps largest step and reltol 3e-3 read 4.9 deg of
I/Q phase error, a DC term of +2.85 mV on Q and 18.56 dB at typical,
while the core_gain deck read 0.05 deg and two gain_mismatch draws at
10 ps read 0.02 and 0.23 deg. The table below gives the gain bench at
each step on the layout of commit 369e68b (``signoff sim
signoff/pickup_mixer.toml gain`` on the commit and on a copy with the
step changed, each run's wall time on the shared machine).

========== ============ =========== ============ ============
Corner     Step         Gain        I/Q phase    Wall time
========== ============ =========== ============ ============
typical    50 ps        18.56 dB    4.88 deg     483 s
typical    20 ps        18.87 dB    0.03 deg     464 s
slow_cold  50 ps        19.16 dB    0.22 deg     386 s
slow_cold  20 ps        19.36 dB    0.02 deg     490 s
fast_hot   50 ps        17.93 dB    0.08 deg     388 s
fast_hot   20 ps        17.99 dB    0.09 deg     476 s
========== ============ =========== ============ ============

The gain bench now takes 20 ps. The power-down change of commit b177bec
read 1.21 deg at slow_cold at 50 ps on the former core, and the merged
circuit (commit 07dddab) reads 0.02 deg and 19.38 dB there at 20 ps.
