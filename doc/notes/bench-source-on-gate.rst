.. ------------------------------------------------------------------
.. bench-source-on-gate.rst   time step collapse in the powerdown bench
.. ------------------------------------------------------------------

========================================
Time step collapse in the powerdown bench
========================================

1 What failed
=============

The powerdown bench with the gate-level sequencer stopped at 2.031 us
with "Timestep too small ... trouble with node vpd#branch", where vpd was
a PWL source wired straight to the gate of the kit buffer that drives pd.
The failure was shown by::

    signoff sim signoff/pickup_mixer.toml powerdown --corner fast_hot

and by copies of its deck, with reltol at 3e-3 and at the default 1e-3.

2 Cause
=======

The time is a clock edge of the sequencer, where the outputs of the
gate-level netlist switch. The branch current of an ideal voltage source on a
bare gate is only the gate charge current, and ngspice could not bring it
within tolerance at that edge. The same deck with 100 ohm between the
source and the buffer ran through.

3 Fix
=====

Every bench driver (LO, clock and pd in benches/common/drivers.spice) now
feeds its kit buffer through 100 ohm, which is also a more realistic
source than an ideal one. The powerdown bench uses the shared pd driver
with a rise time parameter in place of its own source.
