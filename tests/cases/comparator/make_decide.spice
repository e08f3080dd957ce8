* make_decide: generates the comparator decision-time test records
* ------------------------------------------------------------------
* make_decide.spice   known-answer records for the decision time
* ------------------------------------------------------------------
* Run with "ngspice -b make_decide.spice" in this folder. The clock
* rises through 0.9 V at 10 ns and 135 ns, as in the comparator bench.
* The output takes the opposite decision in the first cycle and the
* trial's in the second. Known answers:
*   decide_rise.txt  output rises through 0.9 V at 143 ns: 8 ns
*   decide_fall.txt  output falls through 0.9 V at 147 ns: 12 ns
*   slow_rise.txt    output rises through 0.9 V at 151 ns: 16 ns
*   never_decides.txt output stays low after the second edge
*   held.txt         output already high before the second edge
.param h=1.8

vclk clk 0 pulse(0 {h} 9.9n 0.2n 0.2n 62.3n 125n)
vrise rise 0 pwl(0 {h} 11n {h} 13n 0 142.9n 0 143.1n {h})
vfall fall 0 pwl(0 0 11n 0 13n {h} 146.9n {h} 147.1n 0)
vslow slow 0 pwl(0 {h} 11n {h} 13n 0 150.9n 0 151.1n {h})
vnever never 0 pwl(0 {h} 11n {h} 13n 0)
vheld held 0 pwl(0 0 11n 0 13n {h})
rclk clk 0 1k
rrise rise 0 1k
rfall fall 0 1k
rslow slow 0 1k
rnever never 0 1k
rheld held 0 1k

.control
set wr_vecnames
set wr_singlescale
tran 0.5n 255n
let v(out) = v(rise)
wrdata decide_rise.txt v(clk) v(out)
let v(out) = v(fall)
wrdata decide_fall.txt v(clk) v(out)
let v(out) = v(slow)
wrdata slow_rise.txt v(clk) v(out)
let v(out) = v(never)
wrdata never_decides.txt v(clk) v(out)
let v(out) = v(held)
wrdata held.txt v(clk) v(out)
.endc
.end
