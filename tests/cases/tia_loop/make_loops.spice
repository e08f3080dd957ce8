* make_loops: generates the tia_loop test records with known answers
* ------------------------------------------------------------------
* make_loops.spice   known-answer records for meas/tia_loop.tcl
* ------------------------------------------------------------------
* Run with "ngspice -b make_loops.spice" in this folder. The forward
* gain is 300 with poles at 300 kHz and 300 MHz; the return is -1
* parked and -0.15 running. Known answers:
*   known.txt    parked margin 74.12 deg at 86.47 MHz, running 88.70 deg
*                at 13.48 MHz, so the worst is parked; open-loop gain
*                49.54 dB, 32.97 dB at 2 MHz
*   swapped.txt  the returns exchanged, so the worst is running
*   positive.txt the parked return +1, positive feedback, which must fail
*   step.txt     second-order step, damping 0.5: overshoot 16.30 %
*   latched.txt  as step.txt with the common mode at 1.7 V, which must fail
*   flat.txt     an output that does not move, which must fail
vdummy one 0 dc 0 ac 1
rdummy one 0 1k

* series RLC, damping 0.5 at 5.03 MHz, 0.1 V step at 200 ns
vstep step 0 pwl(0 0 200n 0 200.1n 1)
estep drive 0 step 0 0.1
rdamp drive mid 31.623
ldamp mid out 1u
cdamp out 0 1n

.control
set wr_vecnames
set wr_singlescale
ac dec 40 1k 10g
let s = 2 * 3.14159265358979 * frequency * j(1)
let forward_parked = 300 / ((1 + s / (2 * 3.14159265358979 * 300e3)) * (1 + s / (2 * 3.14159265358979 * 300e6)))
let forward_running = forward_parked
let return_parked = -1 + 0 * s
let return_running = -0.15 + 0 * s
wrdata known.txt forward_parked return_parked forward_running return_running
let return_parked = -0.15 + 0 * s
let return_running = -1 + 0 * s
wrdata swapped.txt forward_parked return_parked forward_running return_running
let return_parked = 1 + 0 * s
wrdata positive.txt forward_parked return_parked forward_running return_running

tran 1n 1u 0 1n
let step = v(step)
let differential = v(out)
let common = 0.7 + 0 * v(step)
wrdata step.txt step differential common
let common = 1.7 + 0 * v(step)
wrdata latched.txt step differential common
let common = 0.7 + 0 * v(step)
let differential = 0 * v(step)
wrdata flat.txt step differential common
.endc
.end
