.. ------------------------------------------------------------------
.. vcm-tia-load.rst   vcm settling with the TIA inputs in hold
.. ------------------------------------------------------------------

========================================
vcm settling with the TIA inputs in hold
========================================

1 What failed
=============

The startup bench now loads vcm with its real next stages: the vcm pins
of both TIAs, held with hold high as in the settle step, and the rf bias
resistor with the 20 pF coupling capacitor to a 50 ohm source. The
current outputs still settle in 89 to 271 ns, but vcm misses the
1000 ns row at every corner. The figures were printed by
``make netlist && signoff sim signoff/pickup_mixer.toml startup --corner C -j 1``.

The table below gives vcm_settle_ns (release case) for each corner.

=========  =======  =============
Corner     vcm (V)  vcm_settle_ns
=========  =======  =============
typical    0.702    1769
slow_cold  0.664    1410
fast_hot   0.736    1471
=========  =======  =============

With the former stand-in load (20 pF and 20 kohm to ground) the same
figure was 712 to 799 ns.

2 Cause
=======

With hold high, the two 86 x 86 um input capacitors of each TIA sit on
vcm through the hold switches, about 60 pF in all, three times the
stand-in. At typical the first stage needs about 230 ns to pull o1 from
vdd before the output device conducts, vcm then slews at 200 to 300 uA
and passes 0.7 V 535 ns after en, overshoots to 0.817 V and rings near
1 MHz. The loop gain, opened at the feedback input with the bench loads
in place, crosses unity at 0.82 to 0.99 MHz with 40 to 45 degrees of
margin over the three corners (80 degrees with hold low). The output
pole, set by the output stage at about 40 uA and 60 pF, sits close to the
crossover. Even a well-damped loop at that crossover would need about
800 ns to reach 1% after the slew.

3 Fix
=====

The bias cell has not been changed yet. Device sizes in the present
topology were tried on a copy of the cell netlist, release case only,
and none reached 1000 ns at every corner. The table below lists the
trials (vcm_settle_ns).

==================================================  =======  =========  ========
Change                                              typical  slow_cold  fast_hot
==================================================  =======  =========  ========
none                                                1769     1410       1471
sink 90 uA (MSK 18 / 2 um)                          1258     1147       1292
Miller capacitor 1 pF                               1623     1764       1741
tail 8 uA                                           1564     1123       1609
nulling resistor 140 kohm                           1140     1250       1170
sink 90 uA, MOUT 60 / 1 um                          1074     1099       1059
sink 90 uA, MOUT 60 / 1 um, tail 8 uA               1159     1003       1002
sink 150 uA, MOUT 100 / 1 um, tail 8 uA, 1 pF       1037     1041       1104
==================================================  =======  =========  ========

The output stage must keep its pole above twice a crossover of several
MHz with 60 pF on vcm, which needs a transconductance near 1.5 mS, and
the first stage must move o1 from vdd much faster than 4 uA allows. A
class-AB output stage, or a follower output with the loop closed at
unity gain, can meet both without a large quiescent current. The other
way is to take the load away, for example by having hold short each TIA
input pair without tying it to vcm, which moves the problem into the
TIA and its common-mode loop. Either change must be checked again with
cm_loop and this bench.
