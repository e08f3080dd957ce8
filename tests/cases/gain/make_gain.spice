* make_gain: generates the gain test records with known answers
* ------------------------------------------------------------------
* make_gain.spice   known-answer records for meas/gain.tcl
* ------------------------------------------------------------------
* Run with "ngspice -b make_gain.spice" in this folder. It writes
* known.txt, swapped.txt, phase.txt and stimulus.txt. The known answer
* is 19.00 dB on I, 18.00 dB on Q, Q leading I by 90 degrees; phase.txt
* has Q leading by 91.5 degrees, and swapped.txt exchanges I and Q.
.param fif=2e6 aoc=10m
.param gain_i={aoc * 10**(19/20)} gain_q={aoc * 10**(18/20)}
.param w={2*3.141592653589793*fif}

bi  i  0 v = {gain_i} * cos({w} * time + 0.3) + 5m
bq  q  0 v = {gain_q} * cos({w} * time + 0.3 + 3.141592653589793/2) - 3m
bq2 q2 0 v = {gain_q} * cos({w} * time + 0.3 + 91.5*3.141592653589793/180)
ri  i  0 1k
rq  q  0 1k
rq2 q2 0 1k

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
echo "if_frequency 2e6" > stimulus.txt
echo "source_amplitude 0.01" >> stimulus.txt
echo "window_start 400e-9" >> stimulus.txt
echo "window_stop 900e-9" >> stimulus.txt
.endc
.end
