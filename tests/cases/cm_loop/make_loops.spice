* make_loops: generates the cm_loop test records with known answers
* ------------------------------------------------------------------
* make_loops.spice   known-answer records for meas/cm_loop.tcl
* ------------------------------------------------------------------
* Run with "ngspice -b make_loops.spice" in this folder. The sense loop
* is n = -N / ((1 + s/w1)(1 + s/w2)) and the Rf loop p = 30 / (1 + s/w1),
* with w1 at 100 kHz and w2 at 200 MHz. Each is written as it is seen
* with the other one closed, a = n/(1 - p) and b = p/(1 - n), as a forward
* part and a return of 1. Known answers, for the shared loop -(n + p):
*   loop_known.txt     parked N = 1000: 59.73 dB, negative, margin
*                      65.37 deg at 88.68 MHz; running N = 300: 48.63 dB,
*                      81.74 deg at 26.76 MHz; the worst margin is parked
*   loop_swapped.txt   the cases exchanged, the worst margin is running
*   loop_positive.txt  parked p = 2000 / (1 + s/w1), positive, which must fail
*   loop_unreached.txt the parked OTA input following the outputs by 0.01,
*                      as when the drive misses the sense node, which must fail
vdummy one 0 dc 0 ac 1
rdummy one 0 1k

.control
set wr_vecnames
set wr_singlescale
ac dec 40 1k 10g
let s = 2 * 3.14159265358979 * frequency * j(1)
let w1 = 2 * 3.14159265358979 * 100e3
let w2 = 2 * 3.14159265358979 * 200e6
let p = 30 / (1 + s / w1)
let n_high = -1000 / ((1 + s / w1) * (1 + s / w2))
let n_low = -300 / ((1 + s / w1) * (1 + s / w2))
let unity = 1 + 0 * s

let sense_forward_parked = n_high / (1 - p)
let input_forward_parked = p / (1 - n_high)
let sense_forward_running = n_low / (1 - p)
let input_forward_running = p / (1 - n_low)
let sense_return_parked = unity
let input_return_parked = unity
let sense_return_running = unity
let input_return_running = unity
wrdata loop_known.txt sense_forward_parked sense_return_parked input_forward_parked input_return_parked sense_forward_running sense_return_running input_forward_running input_return_running

let sense_forward_parked = n_low / (1 - p)
let input_forward_parked = p / (1 - n_low)
let sense_forward_running = n_high / (1 - p)
let input_forward_running = p / (1 - n_high)
wrdata loop_swapped.txt sense_forward_parked sense_return_parked input_forward_parked input_return_parked sense_forward_running sense_return_running input_forward_running input_return_running

let p = 2000 / (1 + s / w1)
let sense_forward_parked = n_high / (1 - p)
let input_forward_parked = p / (1 - n_high)
wrdata loop_positive.txt sense_forward_parked sense_return_parked input_forward_parked input_return_parked sense_forward_running sense_return_running input_forward_running input_return_running

let p = 30 / (1 + s / w1)
let sense_forward_parked = n_high / (1 - p)
let input_forward_parked = p / (1 - n_high)
let sense_return_parked = 0.01 * unity
wrdata loop_unreached.txt sense_forward_parked sense_return_parked input_forward_parked input_return_parked sense_forward_running sense_return_running input_forward_running input_return_running
.endc
.end
