* make_trim: generates the trim test records with known answers
* ------------------------------------------------------------------
* make_trim.spice   known-answer records for meas/trim.tcl
* ------------------------------------------------------------------
* Run with "ngspice -b make_trim.spice" in this folder. pd falls at
* 100 ns, hold at 1.2 us, cmp_clk rises at 1.3125 us and ready at
* 2.3 us, so the wake-up is 2.2 us. Known answers:
*   known.txt    before I +20, Q -30 mV; after I -0.5, Q +1.2 mV;
*                codes I 42 (sign 1, magnitude 10), Q 15
*   i_worse.txt  before I -40, Q +10 mV; after I +2.0, Q -0.7 mV
*   no_code.txt  known.txt without the column tq3
*   undecided.txt known.txt with ti2 ending at 0.9 V
.param h=1.8

vpd    pd    0 pwl(0 {h} 100n {h} 100.2n 0)
vready ready 0 pwl(0 0 2.3u 0 2.3002u {h})
vhold  hold  0 pwl(0 0 100n 0 100.2n {h} 1.2u {h} 1.2002u 0)
vclk   cmp_clk 0 pulse(0 {h} 1.3125u 0.2n 0.2n 62.5n 125n)

bi  i  0 v = time < 1.4u ? 20m : -0.5m
bq  q  0 v = time < 1.4u ? -30m : 1.2m
bi2 i2 0 v = time < 1.4u ? -40m : 2.0m
bq2 q2 0 v = time < 1.4u ? 10m : -0.7m

* codes I 101010, Q 001111, and a bit that ends between the rails
vone  one  0 pwl(0 0 2.2u 0 2.2002u {h})
vzero zero 0 0
vhalf half 0 pwl(0 0 2.2u 0 2.2002u 0.9)
r1 i 0 1k
r2 q 0 1k
r3 i2 0 1k
r4 q2 0 1k

.control
set wr_vecnames
set wr_singlescale
* no fixed grid, so the records keep only the breakpoints
tran 10n 3.1u 0 20n
let ti5 = v(one)
let ti4 = v(zero)
let ti3 = v(one)
let ti2 = v(zero)
let ti1 = v(one)
let ti0 = v(zero)
let tq5 = v(zero)
let tq4 = v(zero)
let tq3 = v(one)
let tq2 = v(one)
let tq1 = v(one)
let tq0 = v(one)
let out_i = v(i)
let out_q = v(q)
wrdata known.txt out_i out_q pd ready cmp_clk hold ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0
wrdata no_code.txt out_i out_q pd ready cmp_clk hold ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq2 tq1 tq0
let ti2 = v(half)
wrdata undecided.txt out_i out_q pd ready cmp_clk hold ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0
let ti2 = v(zero)
let out_i = v(i2)
let out_q = v(q2)
wrdata i_worse.txt out_i out_q pd ready cmp_clk hold ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0
echo "clock_frequency 16e6" > stimulus.txt
echo "stop 2.6e-6" >> stimulus.txt
echo "supply 1.8" >> stimulus.txt
.endc
.end
