* make_function: generates the function test records with known answers
* ------------------------------------------------------------------
* make_function.spice   known-answer records for meas/function.tcl
* ------------------------------------------------------------------
* Run with "ngspice -b make_function.spice" in this folder. pd falls at
* 200 ns, lo_en rises at 2.2 us and ready at 2.325 us, so the wake-up
* is 2.125 us. After lo_en the I output is a 2 MHz tone 19 dB over the
* 10 mV source, and Q leads it by 90 degrees at 18 dB. The outputs
* change 10 ns after lo_en, as through the LO chain. Known answers:
*   known.txt     hold offsets I +4, Q -6 mV; settled at ready
*   unsettled.txt hold offsets I -7, Q +2 mV; I carries a 20 mV tail
*                 with 100 ns time constant from lo_en, 5.73 mV at ready
*   late_q.txt    as known.txt with a 10 mV tail of 100 ns on Q, 2.87 mV
*                 at ready
*   low_i.txt     as known.txt with I at 17 dB
*   swapped.txt   as known.txt with I and Q exchanged
*   same.txt      as known.txt with Q equal to I
*   ramp.txt      no tone after lo_en, I and Q ramp by 0.25 V a 500 ns
*   stimulus_hold.txt  the hold bench's settings, read with known.txt
*   ripple.txt    as known.txt with a ripple after lo_en of 25 mV at
*                 48 MHz and 10 mV at 96 MHz on both outputs, read with
*                 stimulus_ripple.txt, whose LO is at 48 MHz; settled at
*                 ready, ripple 19.04 mV rms. The ripple is even about
*                 the window's centre, so that the fit's ramp term, which
*                 is not orthogonal to the tone over one IF period, takes
*                 none of it at this low LO frequency.
.param h=1.8 w={2*3.141592653589793*2e6}
.param ai={10m * 10**(19/20)} aq={10m * 10**(18/20)}

vlo    lo_en 0 pwl(0 0 2.2u 0 2.2002u {h})
vready ready 0 pwl(0 0 2.325u 0 2.3252u {h})

bi  i  0 v = time < 2.21u ? 4m  : {ai} * cos({w} * time + 0.3)
bq  q  0 v = time < 2.21u ? -6m : {aq} * cos({w} * time + 0.3 + 3.141592653589793/2)
bi2 i2 0 v = time < 2.21u ? -7m : {ai} * cos({w} * time + 0.3) + 20m * exp(-(time - 2.2u) / 100n)
bq2 q2 0 v = time < 2.21u ? 2m  : {aq} * cos({w} * time + 0.3 + 3.141592653589793/2)
r1 i 0 1k
r2 q 0 1k
r3 i2 0 1k
r4 q2 0 1k
bq3 q3 0 v = time < 2.21u ? -6m : {aq} * cos({w} * time + 0.3 + 3.141592653589793/2) + 10m * exp(-(time - 2.2u) / 100n)
r5 q3 0 1k
bi4 i4 0 v = time < 2.21u ? 4m  : {10m * 10**(17/20)} * cos({w} * time + 0.3)
r6 i4 0 1k
br  r  0 v = time < 2.21u ? 4m  : 4m + 0.25 * (time - 2.21u) / 500n
r7 r 0 1k
.param wr={2*3.141592653589793*48e6}
bri ri 0 v = time < 2.21u ? 4m  : {ai} * cos({w} * time + 0.3) + 25m * cos({wr} * (time - 3.35u)) + 10m * cos({2*wr} * (time - 3.35u))
brq rq 0 v = time < 2.21u ? -6m : {aq} * cos({w} * time + 0.3 + 3.141592653589793/2) + 25m * cos({wr} * (time - 3.35u)) + 10m * cos({2*wr} * (time - 3.35u))
r8 ri 0 1k
r9 rq 0 1k

.control
set wr_vecnames
set wr_singlescale
tran 2n 3.6u
linearize
let out_i = v(i)
let out_q = v(q)
wrdata known.txt out_i out_q lo_en ready
let out_i = v(i2)
let out_q = v(q2)
wrdata unsettled.txt out_i out_q lo_en ready
let out_i = v(i)
let out_q = v(q3)
wrdata late_q.txt out_i out_q lo_en ready
let out_i = v(i4)
let out_q = v(q)
wrdata low_i.txt out_i out_q lo_en ready
let out_i = v(q)
let out_q = v(i)
wrdata swapped.txt out_i out_q lo_en ready
let out_i = v(i)
let out_q = v(i)
wrdata same.txt out_i out_q lo_en ready
let out_i = v(r)
let out_q = v(r)
wrdata ramp.txt out_i out_q lo_en ready
echo "if_frequency 2e6" > stimulus.txt
echo "lo_frequency 433.92e6" >> stimulus.txt
echo "source_amplitude 0.01" >> stimulus.txt
echo "clock_frequency 16e6" >> stimulus.txt
echo "pd_fall 200e-9" >> stimulus.txt
echo "window_start 3.1e-6" >> stimulus.txt
echo "window_stop 3.6e-6" >> stimulus.txt
echo "active_power 0.0102" >> stimulus.txt
echo "supply 1.8" >> stimulus.txt
* the ripple record's own run takes 0.1 ns steps, so the 2 ns grid holds
* its exact values
tran 2n 3.6u 0 0.1n
linearize
let out_i = v(ri)
let out_q = v(rq)
wrdata ripple.txt out_i out_q lo_en ready
echo "clock_frequency 16e6" > stimulus_hold.txt
echo "pd_fall 200e-9" >> stimulus_hold.txt
echo "supply 1.8" >> stimulus_hold.txt
echo "if_frequency 2e6" > stimulus_ripple.txt
echo "lo_frequency 48e6" >> stimulus_ripple.txt
echo "source_amplitude 0.01" >> stimulus_ripple.txt
echo "clock_frequency 16e6" >> stimulus_ripple.txt
echo "pd_fall 200e-9" >> stimulus_ripple.txt
echo "window_start 3.1e-6" >> stimulus_ripple.txt
echo "window_stop 3.6e-6" >> stimulus_ripple.txt
echo "active_power 0.0102" >> stimulus_ripple.txt
echo "supply 1.8" >> stimulus_ripple.txt
.endc
.end
