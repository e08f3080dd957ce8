* make_trim: generates the trim test records with known answers
* ------------------------------------------------------------------
* make_trim.spice   known-answer records for meas/trim.tcl
* ------------------------------------------------------------------
* Run with "ngspice -b make_trim.spice" in this folder. pd falls at
* 100 ns, hold at 1.2 us, cmp_clk rises six times from 1.3125 us every
* 125 ns and falls 62.5 ns after each rise, the DAC's half LSB comes on
* at 2.1 us and ready rises at 2.3 us, so the wake-up is 2.2 us. Each
* phase has a level of its own (settle 35 mV, each cmp_clk high phase
* 40 to 45 mV), so a window on a wrong edge or 600 ns early reads
* another level. The levels before each rise follow a search with a
* 2 mV LSB. Known answers:
*   known.txt     I: before -21.3 mV, trials 10.7 -5.3 2.7 -1.3 0.7,
*                 code 001010, -0.8 mV with the half LSB, -0.3 mV after
*                 ready. Q: before 23.7 mV, trials -8.3 7.7 -0.3 3.7
*                 1.7, code 101011, 1.2 then 0.7 mV. Q the worse.
*   i_worse.txt   I: before 41.3 mV, code 110100, after 0.3 mV. Q: before
*                 -5.1 mV, code 000010, after -0.1 mV. I the worse.
*   dead_bit.txt  known.txt with I ending at -16.3 mV, as if bit 3 of
*                 the DAC were dead, which must fail the step check
*   flat.txt      every output at 0 V, which must fail the common mode
*   railed.txt    both outputs of each channel at vdd, which must fail
*   no_code.txt   known.txt without the column tq3
*   undecided.txt known.txt with ti2 ending at 0.9 V
.param h=1.8

vpd    pd    0 pwl(0 {h} 100n {h} 100.2n 0)
vready ready 0 pwl(0 0 2.3u 0 2.3002u {h})
vhold  hold  0 pwl(0 0 100n 0 100.2n {h} 1.2u {h} 1.2002u 0)
vclk   cmp_clk 0 pwl(0 0 1312.5000n 0 1312.7000n {h} 1375.0000n {h} 1375.2000n 0 1437.5000n 0 1437.7000n {h} 1500.0000n {h} 1500.2000n 0
+ 1562.5000n 0 1562.7000n {h} 1625.0000n {h} 1625.2000n 0 1687.5000n 0 1687.7000n {h} 1750.0000n {h} 1750.2000n 0
+ 1812.5000n 0 1812.7000n {h} 1875.0000n {h} 1875.2000n 0 1937.5000n 0 1937.7000n {h} 2000.0000n {h} 2000.2000n 0)
vcm    cm    0 0.69
vzero  zero  0 0
vrail  rail  0 {h}
rpd    pd    0 1k
rready ready 0 1k
rhold  hold  0 1k
rclk   cmp_clk 0 1k
rcm    cm    0 1k
rrail  rail  0 1k

* output levels, mV
vi i 0 pwl(0 50m 100.0000n 50m 100.2000n 35m 1200.0000n 35m 1200.2000n -21.3m
+ 1312.5000n -21.3m 1312.7000n 40m 1375.0000n 40m 1375.2000n 10.7m
+ 1437.5000n 10.7m 1437.7000n 41m 1500.0000n 41m 1500.2000n -5.3m
+ 1562.5000n -5.3m 1562.7000n 42m 1625.0000n 42m 1625.2000n 2.7m
+ 1687.5000n 2.7m 1687.7000n 43m 1750.0000n 43m 1750.2000n -1.3m
+ 1812.5000n -1.3m 1812.7000n 44m 1875.0000n 44m 1875.2000n 0.7m
+ 1937.5000n 0.7m 1937.7000n 45m 2000.0000n 45m 2000.2000n -1.3m
+ 2100.0000n -1.3m 2100.2000n -0.8m 2300.0000n -0.8m 2300.2000n -0.3m)
ri i 0 1k
vq q 0 pwl(0 50m 100.0000n 50m 100.2000n 35m 1200.0000n 35m 1200.2000n 23.7m
+ 1312.5000n 23.7m 1312.7000n 40m 1375.0000n 40m 1375.2000n -8.3m
+ 1437.5000n -8.3m 1437.7000n 41m 1500.0000n 41m 1500.2000n 7.7m
+ 1562.5000n 7.7m 1562.7000n 42m 1625.0000n 42m 1625.2000n -0.3m
+ 1687.5000n -0.3m 1687.7000n 43m 1750.0000n 43m 1750.2000n 3.7m
+ 1812.5000n 3.7m 1812.7000n 44m 1875.0000n 44m 1875.2000n 1.7m
+ 1937.5000n 1.7m 1937.7000n 45m 2000.0000n 45m 2000.2000n 1.7m
+ 2100.0000n 1.7m 2100.2000n 1.2m 2300.0000n 1.2m 2300.2000n 0.7m)
rq q 0 1k
vi2 i2 0 pwl(0 50m 100.0000n 50m 100.2000n 35m 1200.0000n 35m 1200.2000n 41.3m
+ 1312.5000n 41.3m 1312.7000n 40m 1375.0000n 40m 1375.2000n 9.3m
+ 1437.5000n 9.3m 1437.7000n 41m 1500.0000n 41m 1500.2000n -6.7m
+ 1562.5000n -6.7m 1562.7000n 42m 1625.0000n 42m 1625.2000n 1.3m
+ 1687.5000n 1.3m 1687.7000n 43m 1750.0000n 43m 1750.2000n -2.7m
+ 1812.5000n -2.7m 1812.7000n 44m 1875.0000n 44m 1875.2000n -0.7m
+ 1937.5000n -0.7m 1937.7000n 45m 2000.0000n 45m 2000.2000n 1.3m
+ 2100.0000n 1.3m 2100.2000n 0.8m 2300.0000n 0.8m 2300.2000n 0.3m)
ri2 i2 0 1k
vq2 q2 0 pwl(0 50m 100.0000n 50m 100.2000n 35m 1200.0000n 35m 1200.2000n -5.1m
+ 1312.5000n -5.1m 1312.7000n 40m 1375.0000n 40m 1375.2000n 26.9m
+ 1437.5000n 26.9m 1437.7000n 41m 1500.0000n 41m 1500.2000n 10.9m
+ 1562.5000n 10.9m 1562.7000n 42m 1625.0000n 42m 1625.2000n 2.9m
+ 1687.5000n 2.9m 1687.7000n 43m 1750.0000n 43m 1750.2000n -1.1m
+ 1812.5000n -1.1m 1812.7000n 44m 1875.0000n 44m 1875.2000n 0.9m
+ 1937.5000n 0.9m 1937.7000n 45m 2000.0000n 45m 2000.2000n -1.1m
+ 2100.0000n -1.1m 2100.2000n -0.6m 2300.0000n -0.6m 2300.2000n -0.1m)
rq2 q2 0 1k
vdead dead 0 pwl(0 50m 100.0000n 50m 100.2000n 35m 1200.0000n 35m 1200.2000n -21.3m
+ 1312.5000n -21.3m 1312.7000n 40m 1375.0000n 40m 1375.2000n 10.7m
+ 1437.5000n 10.7m 1437.7000n 41m 1500.0000n 41m 1500.2000n -5.3m
+ 1562.5000n -5.3m 1562.7000n 42m 1625.0000n 42m 1625.2000n 2.7m
+ 1687.5000n 2.7m 1687.7000n 43m 1750.0000n 43m 1750.2000n -1.3m
+ 1812.5000n -1.3m 1812.7000n 44m 1875.0000n 44m 1875.2000n 0.7m
+ 1937.5000n 0.7m 1937.7000n 45m 2000.0000n 45m 2000.2000n -17.3m
+ 2100.0000n -17.3m 2100.2000n -16.8m 2300.0000n -16.8m
+ 2300.2000n -16.3m)
rdead dead 0 1k

* code bits, settled at 2.2 us, and a bit that ends between the rails
vone  one  0 pwl(0 0 2.2u 0 2.2002u {h})
vhalf half 0 pwl(0 0 2.2u 0 2.2002u 0.9)
rone  one  0 1k
rhalf half 0 1k

.control
set wr_vecnames
set wr_singlescale
* no fixed grid, so the records keep only the breakpoints
tran 10n 2.6u 0 20n
let cm_i = v(cm)
let cm_q = v(cm)
let out_i = v(i)
let out_q = v(q)
let ti5 = v(zero)
let ti4 = v(zero)
let ti3 = v(one)
let ti2 = v(zero)
let ti1 = v(one)
let ti0 = v(zero)
let tq5 = v(one)
let tq4 = v(zero)
let tq3 = v(one)
let tq2 = v(zero)
let tq1 = v(one)
let tq0 = v(one)
wrdata known.txt out_i out_q cm_i cm_q pd ready cmp_clk hold ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0
wrdata no_code.txt out_i out_q cm_i cm_q pd ready cmp_clk hold ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq2 tq1 tq0
let ti2 = v(half)
wrdata undecided.txt out_i out_q cm_i cm_q pd ready cmp_clk hold ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0
let ti2 = v(zero)
let out_i = v(dead)
wrdata dead_bit.txt out_i out_q cm_i cm_q pd ready cmp_clk hold ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0
let out_i = v(zero)
let out_q = v(zero)
let cm_i = v(zero)
let cm_q = v(zero)
wrdata flat.txt out_i out_q cm_i cm_q pd ready cmp_clk hold ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0
let cm_i = v(rail)
let cm_q = v(rail)
wrdata railed.txt out_i out_q cm_i cm_q pd ready cmp_clk hold ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0
let cm_i = v(cm)
let cm_q = v(cm)
let out_i = v(i2)
let out_q = v(q2)
let ti5 = v(one)
let ti4 = v(one)
let ti3 = v(zero)
let ti2 = v(one)
let ti1 = v(zero)
let ti0 = v(zero)
let tq5 = v(zero)
let tq4 = v(zero)
let tq3 = v(zero)
let tq2 = v(zero)
let tq1 = v(one)
let tq0 = v(zero)
wrdata i_worse.txt out_i out_q cm_i cm_q pd ready cmp_clk hold ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0
echo "clock_frequency 16e6" > stimulus.txt
echo "stop 2.6e-6" >> stimulus.txt
echo "supply 1.8" >> stimulus.txt
.endc
.end
