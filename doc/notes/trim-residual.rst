.. ------------------------------------------------------------------
.. trim-residual.rst   trim search leaves up to one LSB
.. ------------------------------------------------------------------

================================
Trim search leaves up to one LSB
================================

1 What failed
=============

The search test sweeps the channel offset from -63 mV to +63 mV in 0.1 mV
steps against an ideal DAC and comparator and holds the residual (offset
plus DAC shift) to LSB/2, 1 mV. It fails on 1178 of the 2522 trims, with a
worst residual of 2.0 mV. The known answer at 1.9 LSB passes (code 100001,
residual 0.8 mV), and so does every trim against a bound of one LSB.
The failure was shown by::

    tclsh tests/rtl/run.tcl search_test

2 Cause
=======

With dac_en high the DAC moves the output by -(2s-1)(m+0.5) LSB, so every
level the search can try lies on a half LSB. A magnitude bit is kept while
the output stays on the side of the sign, which keeps the largest m with
m + 0.5 below the offset x (for s = 1). The residual x - (m + 0.5) then
lies anywhere in (0, 1 LSB], as in a plain truncating search.

The half-LSB pre-offset only centres the residual when the comparisons
are made without it. Because it is present in every comparison, the
thresholds move with it and the residual does not shrink. No choice of
final code can help, because every offset in (m + 0.5, m + 1.5] LSB gives
the same decisions while the candidate levels are a whole LSB apart.

3 Fix
=====

The DAC now searches on whole-LSB levels and adds the half LSB after the
last decision. In trim_dac the pin half switches only the half-LSB cell,
while en powers the sign and magnitude cells, which follow the code. The
top level ties en to bias_en and half to the sequencer's dac_en. The
sequencer keeps dac_en low through the sign step and the search, and
raises it with the final code at the end of bit 0 (clock edge 30 after pd
falls). The residual then lies in (-0.5, 0.5] LSB, and the sweep of the
search test holds it within LSB/2 on every trim.
