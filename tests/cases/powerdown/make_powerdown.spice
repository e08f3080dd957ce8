* make_powerdown: generates the powerdown test records with known answers
* ------------------------------------------------------------------
* make_powerdown.spice   known-answer records for meas/powerdown.tcl
* ------------------------------------------------------------------
* Run with "ngspice -b make_powerdown.spice" in this folder. pd falls at
* 100 ns and rises at 2.6 us; the supply current in the stimulus file
* is -2.5 uA (into the source), so the figure is 2.5 uA. Known answers:
*   known.txt  ready rises at 2.3 us and falls 5 ns after pd rises
*   asleep.txt ready never rises, which must fail
*   late.txt   ready rises at 2.7 us, after pd, which must fail
*   early.txt  ready rises at 1.2 us, 17.6 clock cycles after pd fell,
*              a skipped count, which must fail
.param h=1.8
vpd    pd    0 pwl(0 {h} 100n {h} 100.2n 0 2.6u 0 2.6002u {h})
vready ready 0 pwl(0 0 2.3u 0 2.3002u {h} 2.605u {h} 2.6052u 0)
vlate  late  0 pwl(0 0 2.7u 0 2.7002u {h})
vearly early 0 pwl(0 0 1.2u 0 1.2002u {h} 2.605u {h} 2.6052u 0)
vlow   low   0 0

.control
set wr_vecnames
set wr_singlescale
tran 10n 4u 0 50n
wrdata known.txt pd ready
let ready = v(low)
wrdata asleep.txt pd ready
let ready = v(late)
wrdata late.txt pd ready
let ready = v(early)
wrdata early.txt pd ready
echo "pd_rise 2.6e-6" > stimulus.txt
echo "window_start 3.6e-6" >> stimulus.txt
echo "window_stop 4.0e-6" >> stimulus.txt
echo "supply 1.8" >> stimulus.txt
echo "supply_current -2.5e-6" >> stimulus.txt
echo "clock_frequency 16e6" >> stimulus.txt
.endc
.end
