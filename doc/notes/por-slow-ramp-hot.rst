.. ------------------------------------------------------------------
.. por-slow-ramp-hot.rst   power-on reset missed on a slow ramp, ss hot
.. ------------------------------------------------------------------

=================================================
Power-on reset missed on a slow ramp at ss, 105 C
=================================================

1 What failed
=============

At the crossing ss, 1.71 V, 105 C with the resistors and capacitors high
the start-up bench stopped with "por_n never low while vdd rises"::

    signoff sim records/records.toml startup --corner ss_hot_low --samples 0

On both 1 ms supply ramps por_n followed vdd to the end, while on the
10 us ramps it was low from 0.2 V and released at 1.24 V.

2 Cause
=======

The reset latch relied on its 100 fF capacitors to start in the reset
state. On a 1 ms ramp their coupling current is about 0.2 pA and loses
against hot leakage. In weak inversion the diode MRT (4 / 1) outleaked
the detector load MRE1 and MRE2 (two 0.42 / 8), so det sat near half of
vdd instead of near 0 V. The wide setting devices MRS1 and MRS2 then
outleaked the hold devices of qb, qb fell to 0.24 V at vdd = 0.34 V,
the load turned off and the latch set at 0.44 V. A scratch ramp of the
reset alone at that corner gave the same.

3 Fix
=====

The reset now prefers its reset state from the supply level alone:

- The detector load is nfet_01v8_lvt. Its lower threshold lets it
  outleak MRT in weak inversion, so det stays low, while the trip moves
  by only the small share of the load's threshold in det.
- MRH is 1 / 2, so it outleaks MRS1 and MRS2 when hot.
- MRD (qb pull-down) and MRA (q pull-up) are 0.42 / 2 and MRB is 1 / 0.5,
  so the latch leans to q low and qb high before it has gain.
- The output inverter is 0.42 / 0.15 up and 1 / 0.15 down, so por_n is
  low from about 0.2 V.

4 Results
=========

The start-up bench at every crossing and at the three sign-off corners
was run on the circuit of commit b10d38d (branch por)::

    signoff sim records/records.toml startup --samples 0 -j 3

The table gives the supply at which por_n was released on each ramp
(en low and en high agree within 1 mV) and the start-up settle time.

============================ ========== ========= ===========
Corner                       10 us ramp 1 ms ramp settle (ns)
============================ ========== ========= ===========
typical                      1.424 V    1.396 V   127.2
slow_cold                    1.564 V    1.536 V   266.9
fast_hot                     1.284 V    1.256 V   85.0
ss_hot_low                   1.308 V    1.270 V   183.2
ff_cold_high                 1.525 V    1.505 V   101.7
ff_hot_low                   1.283 V    1.256 V   105.9
tt_hot_low                   1.297 V    1.266 V   137.7
ss_cold_passives_low         1.562 V    1.536 V   184.2
ff_hot_passives_high         1.287 V    1.256 V   99.6
============================ ========== ========= ===========

A scratch deck of the reset alone, with the same sizes, ramped the
supply over 10 us, 1 ms and 10 ms and once with a 1 ms stall at 0.9 V.
por_n was low from 0.20 to 0.26 V up to the trip on every ramp at each
corner above and at ss 1.89 V 105 C and ff 1.89 V -40 C, and released at
1.27 V (ss, 105 C) and 1.50 V (ff, -40 C) on the 10 ms ramps. The
released reset drew 2.5 nA at fast_hot in that deck.

The same scratch deck was then run with the kit's mismatch switched on
(MC_MM_SWITCH = 1), seeds 1 to 20, on the 10 us and 1 ms ramps and the
1 ms stall at 0.9 V, at each of the eleven corners above (660 runs,
a scratch run of 2026-12-24, not in the repository). por_n was low on
every ramp from at most 0.35 V (ff at 105 C, 10 us ramp; at most
0.29 V elsewhere) up to the trip, and stayed low through every stall. The trip
moved by at most 19 mV between seeds at one corner; over all corners
and seeds it lay between 1.245 V (fast_hot and ff_hot_low, 1 ms ramp)
and 1.567 V (slow_cold, 10 us ramp). The released reset drew at most
2.97 nA (ff at 105 C).

Not run: the power-down operating point of the whole bias cell at
fast_hot with the new reset.
