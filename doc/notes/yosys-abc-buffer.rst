.. ------------------------------------------------------------------
.. yosys-abc-buffer.rst   abc needs a buffer in the cell list
.. ------------------------------------------------------------------

===================================
abc needs a buffer in the cell list
===================================

1 What failed
=============

With sky130_fd_sc_hd__buf_1 taken off scripts/sequencer_cells.txt,
because the netlist placed none, synthesis stopped::

    make logic
    ERROR: ABC failed with status B

A first version of the script, without read_liberty -lib, also failed its
final check with every output reported as having no driver, since yosys
did not know the direction of the kit cells' pins.

2 Cause
=======

abc maps onto the Liberty library that filter_liberty.tcl cuts from the
kit's, and stops when that library holds no buffer. The check pass reads
pin directions only from cells it has a definition of.

3 Fix
=====

buf_1 stays on the cell list, with a comment saying why, and the script
reads the cut Liberty with read_liberty -lib before synthesis.
