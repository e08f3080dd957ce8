.. ------------------------------------------------------------------
.. icarus-time-zero-reset.rst   reset at time zero lost in Icarus
.. ------------------------------------------------------------------

=================================
Reset at time zero lost in Icarus
=================================

1 What failed
=============

The first wake-up of the sequence test showed every output unknown for
its first 19 cycles, while later wake-ups passed::

    tclsh tests/rtl/run.tcl sequence_test

2 Cause
=======

The testbench drove por_n low at time 0. The flops of the sequencer reset
on the falling edge of por_n or of the synchronised reset, and Icarus may
run the testbench's initial block before those processes wait on their
edges. The edge was then lost and the registers kept their unknown state
until the clock filled them.

3 Fix
=====

The harness leaves pd and por_n unknown at time 0 and every bench drives
them from 1 ns on, as a supply ramp would. The RTL is unchanged, because
a flop's asynchronous reset is a level on silicon and in the gates view.
