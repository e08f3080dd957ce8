* make_gain: generates the gain test records with known answers
* ------------------------------------------------------------------
* make_gain.spice   known-answer records for meas/gain.tcl
* ------------------------------------------------------------------
* Run with "ngspice -b make_gain.spice" in this folder. It writes the
* records below and stimulus.txt. The known answer is 19.00 dB on I and
* 18.00 dB on Q, with Q leading I by 90 degrees, over DC terms of +5 mV
* on I and -3 mV on Q.
*   known.txt    the known answer
*   phase.txt    Q leading by 91.5 degrees
*   swapped.txt  I and Q exchanged
*   low_i.txt    I at 17.00 dB, Q at 18.00 dB
*   drift.txt    the known answer on a 0.25 V ramp over the window
*   ramp.txt     a 0.25 V ramp over the window on I and Q, no tone
*   same.txt     Q equal to I
.param fif=2e6 aoc=10m
.param gain_i={aoc * 10**(19/20)} gain_q={aoc * 10**(18/20)}
.param w={2*3.141592653589793*fif}

bi  i  0 v = {gain_i} * cos({w} * time + 0.3) + 5m
bq  q  0 v = {gain_q} * cos({w} * time + 0.3 + 3.141592653589793/2) - 3m
bq2 q2 0 v = {gain_q} * cos({w} * time + 0.3 + 91.5*3.141592653589793/180)
bi2 i2 0 v = {aoc * 10**(17/20)} * cos({w} * time + 0.3)
bir ir 0 v = {gain_i} * cos({w} * time + 0.3) + 0.25 * (time - 400n) / 500n
bqr qr 0 v = {gain_q} * cos({w} * time + 0.3 + 3.141592653589793/2) - 0.25 * (time - 400n) / 500n
br  r  0 v = 0.25 * (time - 400n) / 500n + 0.6
ri  i  0 1k
rq  q  0 1k
rq2 q2 0 1k
ri2 i2 0 1k
rir ir 0 1k
rqr qr 0 1k
rr  r  0 1k

.control
set wr_vecnames
set wr_singlescale
tran 2n 900n 400n
linearize
let out_i = v(i)
let out_q = v(q)
wrdata known.txt out_i out_q
let out_i = v(q)
let out_q = v(i)
wrdata swapped.txt out_i out_q
let out_i = v(i)
let out_q = v(q2)
wrdata phase.txt out_i out_q
let out_i = v(i2)
let out_q = v(q)
wrdata low_i.txt out_i out_q
let out_i = v(ir)
let out_q = v(qr)
wrdata drift.txt out_i out_q
let out_i = v(r)
let out_q = v(r)
wrdata ramp.txt out_i out_q
let out_i = v(i)
let out_q = v(i)
wrdata same.txt out_i out_q
echo "if_frequency 2e6" > stimulus.txt
echo "source_amplitude 0.01" >> stimulus.txt
echo "window_start 400e-9" >> stimulus.txt
echo "window_stop 900e-9" >> stimulus.txt
.endc
.end
