.. ------------------------------------------------------------------
.. trim-trtol.rst   trim codes that follow the time-step control
.. ------------------------------------------------------------------

===================================================
Trim codes move with the truncation error tolerance
===================================================

1 What failed
=============

ngspice lowers trtol from 7 to 1 for the whole circuit when it holds
XSPICE devices, as the cosim sequencer does. To shorten the trim benches,
trtol was set back to 7 (set xtrtol=7) beside KLU, reltol 3e-3 and a run
ending at 2.4 us. The typical samples 1 to 3 and the slow_cold samples 1
and 2 kept their codes, and their offsets moved by 0.003 mV at most. The
two fast_hot samples and 5 of the 18 injected cases did not::

    signoff sim signoff/pickup_mixer.toml trim --corner slow_cold,fast_hot --samples 2
    signoff sim signoff/pickup_mixer.toml trim_inject --corner typical,slow_cold,fast_hot

The codes that moved are listed below, against the runs of the deck of
commit 82230a8 (Sparse, reltol 1e-3, trtol 1). Each moved the offset
after trim by about one LSB (1.8 to 2.0 mV).

==========================  ========  ===========  ==========
Run                         Channel   Code before  Code after
==========================  ========  ===========  ==========
fast_hot sample 1           Q         33           34
fast_hot sample 2           I         32           0
typical, +45 mV injected    I         54           55
slow_cold, -45 mV injected  Q         56           57
fast_hot, -20 mV injected   I, Q      11, 40       10, 41
fast_hot, +20 mV injected   I, Q      40, 11       41, 10
fast_hot, -60 mV injected   I         29           30
==========================  ========  ===========  ==========

2 Cause
=======

The TIA output does not cause it. Read 1 to 3 ns before each rising edge
of cmp_clk, the output of both runs agrees within 0.01 mV at every trial.
The last trial of the typical +45 mV case sees -0.27 mV at the
comparator, and that of the fast_hot +20 mV case -0.67 mV, so the
StrongARM latch resolves a few tenths of a mV there, and its decision
follows the time-step control. Scratch
copies of the typical +45 mV case kept code 54 with trtol 7 at reltol
1e-3 and with trtol 1 at reltol 3e-3. Only the two together turned it.

With the LO running, trtol 7 also moved the offset of trim_lo's typical
sample 1 from 33.1 to 42.1 mV, with the same codes.

3 Fix
=====

The trim and trim_lo benches keep trtol at 1. The trim benches keep KLU,
reltol 3e-3 and the shorter run, and take a 2 ns step limit. With those,
every run listed above kept its codes and wake-up time, and the offsets
moved by 0.03 mV at most.
