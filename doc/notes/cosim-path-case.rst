.. ------------------------------------------------------------------
.. cosim-path-case.rst   d_cosim image path lowered to lower case
.. ------------------------------------------------------------------

========================================
d_cosim image path lowered to lower case
========================================

1 What failed
=============

The cosim view, run by plain ngspice with its image given as
/tmp/logic/UP/Seq.vvp in sim_args, found no image and every measure of
the deck reported "out of interval"::

    /tmp/logic/up/seq.vvp: Unable to open input file.

2 Cause
=======

ngspice lowers the case of the sim_args string before Icarus opens the
file. A project cloned under a path with capitals loses its image in the
same way.

3 Fix
=====

The view names its image as $ROOT/build/logic/sequencer.vvp. Sign-off
replaces $ROOT with the project root in the deck and in every file it
includes, then links the image into the run folder under a lower-case
name and rewrites sim_args to that link. tests/rtl/run.tcl does the same
for its own decks, so they pass from any folder.
