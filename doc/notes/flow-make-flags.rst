.. ------------------------------------------------------------------
.. flow-make-flags.rst   stock flow stopped under make test
.. ------------------------------------------------------------------

==========================================
Sequencer flow stopped under make test
==========================================

1 What failed
=============

In the clean-clone CI run of commit a090f96 the flow bench gave no
figure. The stock flow stopped at once with "No rule to make target
.../2_1_floorplan.sdc, needed by .../2_floorplan.sdc", so the rows
sequencer_route, sequencer_setup_slack and sequencer_hold_slack were not
measured and the sign-off failed. The same bench run alone by signoff sim
had passed.

2 Cause
=======

make test runs the sign-off under make -j, and the flow script calls the
stock flow's Makefile with make. The outer make's -j and jobserver reach
it through MAKEFLAGS, so the stock flow ran its steps in parallel, which
its floorplan rules do not allow. signoff sim with MAKEFLAGS set to
"-j --output-sync=target" gave the same failure.

3 Fix
=====

flow/run.sh clears MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before
it calls the stock flow. With the same MAKEFLAGS, signoff sim then read
route_violations 0, setup slack 8.64 ns and hold slack 0.27 ns.

The bench-minutes table of that CI run also listed the model, logic and
flow runs as unfinished, since it looked only for run.log and post.log,
and a command bench writes command.log. It now reads command.log too.
