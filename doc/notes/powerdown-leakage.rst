.. ------------------------------------------------------------------
.. powerdown-leakage.rst   power-down current over its limit
.. ------------------------------------------------------------------

==================================
Power-down current over its limit
==================================

1 What failed
=============

In the CI run of 2026-12-23 the powerdown bench (macro woken by the
gate-level sequencer, pd raised, supply current averaged over whole LO
periods 1.0 to 1.5 us later) read 21.7 uA at fast_hot, against the 5 uA
limit of the pd_current row.

2 Cause
=======

An operating point of the power-down state at fast_hot, run on a scratch
copy of the powerdown deck with a 0 V source in the supply of each block,
split the current as follows: final LO drivers of mixer_core 13.1 uA, the
four LO chains 4.7 uA, comparators 1.5 uA, TIAs 1.1 uA, bias 0.14 uA, kit
cells 0.04 uA. In power-down every LO stage sits with its output low, so
its PMOS is off with the full supply across it. At ff, 1.89 V and 105 C a
pfet_01v8 of L = 0.15 um leaks about 75 nA per um of width (operating
point of single devices), and the LO path holds about 260 um of them.
pfet_01v8_hvt leaks about 24 pA per um there.

3 Fix
=====

A new leaf cell, lo_rail, feeds the LO chains and the final LO drivers
from their own rail vlo through a 600 um pfet_01v8_hvt header, off in
power-down, with 27 pF of gate-oxide decap on vlo and a slow header gate
so the decap charges without a supply surge at wake-up. The same
operating point then gave 12 nA for the whole LO path and 3.2 uA in all.
The gain bench moved from 20.11 to 20.05 dB at typical, 20.89 to 20.81 dB
at slow_cold and 18.83 to 18.80 dB at fast_hot (signoff sim, one corner
each, 2026-12-23).

4 The bench stopped at a clock edge
===================================

In the same CI run, and in every later try before the fix below, the
bench stopped at typical and slow_cold (and, with lo_rail in, at fast_hot
too) on "timestep too small" at a falling clock edge 60 to 280 ns after
pd rose. Scratch copies of the typical deck, one change each, gave:

- method=trap, abstol=1e-10, itl4=100, gmin=1e-10, KLU in place of
  SPARSE, a current source with a parallel 100 ohm in place of the pd
  source: the same stop.
- a 1 ns clock edge at the source: a stop at a rising edge, before pd
  rose.
- a 1 Gohm shunt on every node inside the kit cells: no stop. The same
  shunts inside the TIAs, comparators, DACs, bias or LO path alone: the
  same stop. In the last good step of a saved run, stack nodes of the
  sequencer's flops held in reset sat at -0.26 V and stack nodes of its
  NOR gates at 2.06 V, so floating nodes inside the kit cells are the
  likely cause.
- the clock from a sine into the same kit buffer: no stop.

The shunts load every node, so they cannot stay in a bench that measures
nanoamps. The bench clock is now a sine squared by the kit buffer, which
sets no breakpoints; the macro's clock pin still sees the buffer's edge.
