.. ------------------------------------------------------------------
.. bias-current-spread.rst   bias current at the crossings
.. ------------------------------------------------------------------

=================================
Bias current at the crossings
=================================

1 What failed
=============

The crossings run (make crossings, doc/crossings.rst, circuit of commit
a43d165) gave no start-up figure at four of its six crossings, because
the settled reference current lay outside the start-up bench's band of
20% around a fixed 10 uA. The table below gives the final currents.

=========================== ==========
Crossing                    Current
=========================== ==========
ss, 1.71 V, 105 C, R high    7.88 uA
ff, 1.89 V, -40 C, R low    12.67 uA
ss, 1.71 V, -40 C, R low    13.24 uA
ff, 1.89 V, 105 C, R high    7.39 uA
=========================== ==========

At ff, 1.71 V, 105 C and at tt, 1.71 V, 105 C, with the resistors
typical or low, the reference started and settled in 106 ns and 138 ns.

2 Cause
=======

The bench, not the circuit. The reference current is Vgs of MN1 over
RREF, a res_high_po resistor, and follows its corner from about -25% to
+30%. The sign-off corners pair the high resistor corner with -40 C and
the low one with 105 C, where the temperature drift partly cancels it,
so the spread never showed there. The 20% band is meant to reject a
reference that never started, and it must be taken around the current
that the circuit is designed to give at the corner being simulated.

The spread is kept in the circuit. The trim DAC's unit currents are
copies of the reference, and the TIA feedback resistor Rf is res_high_po
as well, so the DAC step at the TIA output follows Rf over RREF and
stays within 1.70 to 2.14 mV over the crossings (trim bench, crossings
record of commit 6d59f15). A reference held flat over the resistor
corner would move the trim step by the whole resistor spread.

3 Fix
=====

The start-up bench first takes an operating point with the supply steady
and en high, with a nodeset of 0.6 V on g1, so that the reference sits in
its conducting state at that corner whatever the start-up circuit does.
It prints the four output currents to designed.txt. meas/startup.tcl
holds each output's final current in every case to within 20% of its
own designed value, and rejects a designed value more than 50% from
10 uA as an operating point in the off state. The 2% settling band is
still taken around the final value. The bench prints the mean designed
current (designed_ua) and the largest distance of a final current from
its designed value (final_error_pct).

The tests in tests/meas/startup.test add records at 7.4 uA: a trace
settling at 7.4 uA with 7.4 uA designed reads 800 ns, a trace settling at
10 uA with 7.4 uA designed fails, and each output is held to its own
designed value. An operating point at 1 pA fails, and the flat 1 pA
trace still fails.

A scratch copy of the bench with the start-up gate k tied to vss read a
designed current of 9.99 uA and a final current of 10 pA at typical, and
gave no figure, as a reference that never starts must. The same copy
without the nodeset also found the conducting state, so the nodeset is
a safeguard rather than a necessity at typical.

4 Results
=========

The start-up bench was rerun at the six crossings with the fix, and its
section of the crossings record regenerated, on the circuit of commit
67530e4::

    RECORDS_JOBS=1 tclsh scripts/records.tcl crossings doc/crossings.rst startup

The table below gives the designed current and the worst settling time
of the five cases (row bias_startup, at most 1000 ns). In every case the
final current lay within 1e-6 % of the designed one.

=========================== ========== ==========
Crossing                    Designed   settle_ns
=========================== ========== ==========
ss, 1.71 V, 105 C, R high    7.87 uA   no figure
ff, 1.89 V, -40 C, R low    12.67 uA    101.6 ns
ff, 1.71 V, 105 C, R low    10.09 uA    105.9 ns
tt, 1.71 V, 105 C           8.77 uA    137.7 ns
ss, 1.71 V, -40 C, R low    13.23 uA    184.2 ns
ff, 1.89 V, 105 C, R high    7.39 uA     99.6 ns
=========================== ========== ==========

At ss, 1.71 V, 105 C with the resistors high the power-on reset never
went low on the 1 ms supply ramps, so that crossing still has no figure
(note "Power-on reset missed on a slow ramp at ss, 105 C"). Its release
and 10 us ramp cases, read from the same run's records with
meas/startup.tcl, settled in 183 ns.

At typical the bench reads a designed current of 9.99 uA and settles in
127 ns (signoff sim signoff/pickup_mixer.toml startup --corner typical,
circuit of commit 79b575a).
