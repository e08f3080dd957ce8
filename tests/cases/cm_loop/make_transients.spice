* make_transients: generates the cm_loop kick and wake-up test records
* ------------------------------------------------------------------
* make_transients.spice   known-answer records for meas/cm_loop.tcl
* ------------------------------------------------------------------
* Run with "ngspice -b make_transients.spice" in this folder. The kick
* starts at 150 ns; hold falls at 300 ns, so the wake-up errors are read
* at 362.5 ns against the parked output before the kick (0.7 V). Known
* answers:
*   tran_known.txt     parked: input 50 mV, 25 ns and output 30 mV,
*                      20 ns, so it settles in 40.24 ns; running: input
*                      50 mV, 5 ns and output 20 mV, 4 ns, so 8.05 ns; the
*                      worst is parked. Wake-up errors +4 mV (from 0 V)
*                      and -6 mV (from vdd), the worst is 6 mV
*   tran_swapped.txt   the kick cases exchanged, the worst is running
*   tran_stuck.txt     an output of the vdd case at the rail, which must fail
*   tran_small.txt     a 10 mV kick, which must fail
*   tran_slow.txt      a parked input still 20 mV out at the end, which must fail
*   tran_cold.txt      the inputs of the 0 V case starting at 0.7 V, which must fail
vkick kick 0 pwl(0 0 150n 0 150.01n 1 151n 1 151.01n 0)
vhold hold 0 pwl(0 0 10n 0 11n 1.8 300n 1.8 301n 0)
vsupply supply 0 1.8
bip in_fast 0 v = 0.7 + (time > 150n) * 0.05 * exp(-(time - 150n) / 25n)
bop out_fast 0 v = 0.7 + (time > 150n) * 0.03 * exp(-(time - 150n) / 20n)
bir in_faster 0 v = 0.7 + (time > 150n) * 0.05 * exp(-(time - 150n) / 5n)
bor out_faster 0 v = 0.7 + (time > 150n) * 0.02 * exp(-(time - 150n) / 4n)
bis in_small 0 v = 0.7 + (time > 150n) * 0.01 * exp(-(time - 150n) / 25n)
biw in_slow 0 v = 0.7 + (time > 150n) * (0.02 + 0.03 * exp(-(time - 150n) / 25n))
bzp outp_z 0 v = 0.804 - 0.8 * exp(-time / 30n)
bzn outn_z 0 v = 0.604 - 0.6 * exp(-time / 30n)
bzi in_z 0 v = 0.7 - 0.7 * exp(-time / 20n)
bvp outp_v 0 v = 0.744 - 0.7 * exp(-time / 30n)
bvn outn_v 0 v = 0.644 - 0.6 * exp(-time / 30n)
bvi in_v 0 v = 0.7 + 1.1 * exp(-time / 20n)

.control
set wr_vecnames
set wr_singlescale
tran 1n 600n 0 1n
let kick_level = v(kick)
let hold_level = v(hold)
let supply = v(supply)
let output_parked = v(out_fast)
let input_parked = v(in_fast)
let output_running = v(out_faster)
let input_running = v(in_faster)
let outp_zero = v(outp_z)
let outn_zero = v(outn_z)
let input_zero = v(in_z)
let outp_high = v(outp_v)
let outn_high = v(outn_v)
let input_high = v(in_v)
wrdata tran_known.txt kick_level hold_level supply output_parked input_parked output_running input_running outp_zero outn_zero input_zero outp_high outn_high input_high

let input_zero = 0.7 + 0 * v(in_z)
wrdata tran_cold.txt kick_level hold_level supply output_parked input_parked output_running input_running outp_zero outn_zero input_zero outp_high outn_high input_high
let input_zero = v(in_z)

let outp_high = v(supply)
wrdata tran_stuck.txt kick_level hold_level supply output_parked input_parked output_running input_running outp_zero outn_zero input_zero outp_high outn_high input_high
let outp_high = v(outp_v)

let output_parked = v(out_faster)
let input_parked = v(in_faster)
let output_running = v(out_fast)
let input_running = v(in_fast)
wrdata tran_swapped.txt kick_level hold_level supply output_parked input_parked output_running input_running outp_zero outn_zero input_zero outp_high outn_high input_high

let output_parked = v(out_fast)
let input_parked = v(in_small)
wrdata tran_small.txt kick_level hold_level supply output_parked input_parked output_running input_running outp_zero outn_zero input_zero outp_high outn_high input_high

let input_parked = v(in_slow)
wrdata tran_slow.txt kick_level hold_level supply output_parked input_parked output_running input_running outp_zero outn_zero input_zero outp_high outn_high input_high
.endc
.end
