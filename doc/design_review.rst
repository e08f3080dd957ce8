.. ------------------------------------------------------------------
.. design_review.rst   failing cases found in the plan and their fixes
.. ------------------------------------------------------------------

=======================================
pickup_mixer design review of the plan
=======================================

1 Findings
==========

Each finding below is a case that fails in the plan as first written,
worked by hand from the kit's model files, with its fix and the test or
run that covers it. The table lists the findings of the first reading of
the plan (R1 to R8) and of a second one (C1 to C4).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Rf and Cf cross from one TIA half to the other, which is positive
       feedback for common mode (about +280 while parked). A weak
       resistive-sense loop loses and the outputs latch at a rail.
     - high
     - The first stage is a PMOS pair under a head source whose NMOS
       sinks are all driven by the resistive-sense loop, so the loop acts
       on the first stage and no fixed share can hold a latch. An NMOS
       tail has no headroom at a 0.7 V input common mode.
     - cm_loop: loop broken with the Rf and Cf paths inside, sign and
       size of the DC loop gain, margin, and a 50 mV kick settling
       within 10 mV in 200 ns, parked and running.
   * - R2
     - While parked, rf has no DC path and the coupling cap holds 0 V
       after power-up. At release 14 pC is pulled from the TIA inputs and
       ready rises on the same edge.
     - high
     - rf is held at vcm through 20 kohm of res_high_po, and ready rises
       two cycles after the LO is released.
     - function: LO and tone from before pd falls, rf from 0 V, the I
       and Q error at ready against the settled output (row
       function_ready_settled, 10 mV).
   * - R3
     - A truncating sign-magnitude search leaves a residual of up to one
       LSB, 9.2 mV worst case against the 8 mV limit.
     - medium
     - The DAC adds a half-LSB step in the sign's direction once the
       search is done, so the residual is within LSB/2. With the half
       LSB present in every comparison, as first planned, the residual
       still reached one LSB. The comparator is designed for 1.0 mV
       sigma.
     - Icarus search test, offset swept over the DAC range in 0.1 mV
       steps, residual within LSB/2, known answer at 1.9 LSB.
       Comparator bench at every corner.
   * - R4
     - .ac linearises where every switch is off, so a running-LO loop
       case repeats the parked one.
     - medium
     - The running case puts 4(Rs+Ron) in parallel with the input caps;
       a transient step backs it.
     - tia_loop: parked and running margins printed apart, the worse as
       phase_margin_deg; the pick is tested in both orders.
   * - R5
     - A reference that never starts sits at its final picoamps and reads
       0 ns as settled. Supply-ramp cases were missing.
     - medium
     - Settled is within 2% of the designed current at that corner, and
       no figure is printed unless the final current lies within 20% of
       it. Ramp cases run with pd low and high.
     - startup tests: a flat 1 pA trace fails, an 800 ns trace reads
       800 ns. startup runs pd release and 10 us and 1 ms ramps.
   * - R6
     - vdd ramps with pd low, the flops power up at random and may show
       ready with a random code, or hang.
     - medium
     - A power-on reset from the bias block is ORed with pd; unused
       states return to reset.
     - Icarus test from random register states. The recorded gate-level
       run of a vdd ramp with pd held low is not made yet and stands in
       the pending list.
   * - R7
     - A mirror gate isolated by a pass switch keeps its active level on
       its capacitance for milliseconds after pd rises.
     - medium
     - Every bias line is driven to its off rail in power-down.
     - powerdown: the macro wakes, pd rises, idd averaged over whole LO
       periods 1.0 to 1.5 us later with LO and clock running.
   * - R8
     - A trim run with an LO tail costs about 3.6 minutes, and 60 runs
       take CI far past 30 minutes.
     - medium
     - trim ends after ready with the LO inputs low; the LO-running
       offset has its own bench, trim_lo, at typical.
     - CI prints the minutes of each bench.
   * - C1
     - On a first wake-up the TIA inputs start at 0 V. The NMOS pair of
       the first stage is then off, both outputs go low, Rf holds the
       inputs at 0 V and the common-mode loop cannot recover.
     - high
     - hold switches tie the TIA inputs to vcm through the 16-cycle
       settle step and open before the trim.
     - cm_loop: wake-up cases with the inputs at 0 V and at vdd, the
       output common-mode error after hold falls (row tia_wake).
   * - C2
     - pd held low while vdd ramps over 1 ms: por_n rises near 1.4 V, the
       trim runs there and its code is kept once vdd reaches 1.8 V.
     - medium
     - After a power-on reset the sequencer stays in reset until pd has
       been high and then falls. pd must stay high until vdd reaches
       1.71 V (datasheet, wake-up procedure).
     - Icarus sequence and random-state tests.
   * - C3
     - If the park has no effect, the trim with the LO inputs low still
       passes, while in use the switches chop during the trim and the
       residual reaches about 31 mV.
     - high
     - function measures the I and Q offsets in the Hold step, with LO
       and tone at the pins since before pd fell, on a fixed mismatch
       draw.
     - function: hold_offset_mv, at most 8 mV (row function_hold_offset,
       two fixed-seed samples at typical).
   * - C4
     - The start-up bench counted a current within 20% as settled, where
       the bias_startup row asks for 2%.
     - medium
     - settle_ns is the time after which the current stays within 2% of
       its designed value at that corner; the 20% test only rejects a
       wrong final state.
     - startup tests: a trace at 80% by 500 ns and 98% by 1500 ns reads
       1500 ns.
