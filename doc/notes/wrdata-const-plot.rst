.. ------------------------------------------------------------------
.. wrdata-const-plot.rst   wrdata refuses vectors of the const plot
.. ------------------------------------------------------------------

=================================
wrdata refuses const plot vectors
=================================

1 What failed
=============

The comparator bench collects its trials in vectors of the const plot and
wrote them with wr_singlescale set. ngspice wrote no record::

    Error: Option 'singlescale' not possible.
           Vectors trial and trial have different lengths!

2 Cause
=======

The const plot has no scale vector, so wrdata takes the first vector
given as the scale and then compares it with itself.

3 Fix
=====

The bench makes a vector round of the same length and names it the scale
with setscale before wrdata. The record then holds round, trial and
decision columns.
