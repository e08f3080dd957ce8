* make_trim_lo: generates the trim_lo test records with known answers
* ------------------------------------------------------------------
* make_trim_lo.spice   known-answer records for meas/trim_lo.tcl
* ------------------------------------------------------------------
* Run with "ngspice -b make_trim_lo.spice" in this folder. pd falls at
* 100 ns, hold at 1.2 us, cmp_clk rises at 1.3125 us and ready at
* 2.3 us, so the wake-up is 2.2 us. Codes are I 42 and Q 15. Known answers:
*   lo_known.txt a 50 mV square ripple at 100 MHz, standing in for
*                the LO, from 2.6 us on top of I +3.0 and Q -4.0 mV
*   lo_early.txt as lo_known.txt with ready rising at 2.7 us
.param h=1.8

vpd    pd    0 pwl(0 {h} 100n {h} 100.2n 0)
vready ready 0 pwl(0 0 2.3u 0 2.3002u {h})
vlate  late  0 pwl(0 0 2.7u 0 2.7002u {h})
vhold  hold  0 pwl(0 0 100n 0 100.2n {h} 1.2u {h} 1.2002u 0)
vclk   cmp_clk 0 pulse(0 {h} 1.3125u 0.2n 0.2n 62.5n 125n)

vrip rip 0 pulse(-50m 50m 2.6u 2.5n 2.5n 2.5n 10n)
bil il 0 v = time < 2.6u ? 0 : 3m + v(rip)
bql ql 0 v = time < 2.6u ? 0 : -4m - v(rip)

* codes I 101010, Q 001111
vone  one  0 pwl(0 0 2.2u 0 2.2002u {h})
vzero zero 0 0
r5 il 0 1k
r6 ql 0 1k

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
let out_i = v(il)
let out_q = v(ql)
wrdata lo_known.txt out_i out_q pd ready cmp_clk hold ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0
let ready = v(late)
wrdata lo_early.txt out_i out_q pd ready cmp_clk hold ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0
echo "clock_frequency 16e6" > lo_stimulus.txt
echo "stop 3.1e-6" >> lo_stimulus.txt
echo "lo_frequency 100e6" >> lo_stimulus.txt
echo "lo_start 2.6e-6" >> lo_stimulus.txt
echo "supply 1.8" >> lo_stimulus.txt
.endc
.end
