* make_loops: generates the vcm_loop test records with known answers
* ------------------------------------------------------------------
* make_loops.spice   known-answer records for meas/vcm_loop.tcl
* ------------------------------------------------------------------
* Run with "ngspice -b make_loops.spice" in this folder. Each loop is a
* transconductor into 50 kohm and 31.83 pF (gain -50, pole at 100 kHz)
* and a buffered RC pole at f2, closed at unity and opened by a series
* source as in the bench, so T = 50 / ((1 + s/w1)(1 + s/w2)). Known
* answers:
*   known.txt       hold (f2 = 8 MHz) has 62.59 deg of margin at
*                   4.384 MHz and free (f2 = 30 MHz) 81.82 deg at
*                   4.933 MHz, both 33.98 dB at 1 kHz, so the worst
*                   margin is hold
*   swapped.txt     the cases exchanged, the worst margin is free
*   positive.txt    the hold loop with its sign inverted, which must fail
*   op_known.txt    agreeing operating point and MIB geometry, as the
*                   bench wrote them at typical. The tests derive the
*                   failing cases from it.

* ------------------------------------------------------------------
* Hold loop, f2 = 8 MHz
* ------------------------------------------------------------------
gm_hold a_hold 0 feedback_hold 0 1m
ra_hold a_hold 0 50k
ca_hold a_hold 0 31.831p
eb_hold b_hold 0 a_hold 0 1
rb_hold b_hold out_hold 1k
cb_hold out_hold 0 19.894p
vinject_hold feedback_hold out_hold dc 0 ac 1

* ------------------------------------------------------------------
* Free loop, f2 = 30 MHz
* ------------------------------------------------------------------
gm_free a_free 0 feedback_free 0 1m
ra_free a_free 0 50k
ca_free a_free 0 31.831p
eb_free b_free 0 a_free 0 1
rb_free b_free out_free 1k
cb_free out_free 0 5.3052p
vinject_free feedback_free out_free dc 0 ac 1

.control
set wr_vecnames
set wr_singlescale
ac dec 40 1k 1g
let loop_hold = -v(out_hold) / v(feedback_hold)
let loop_free = -v(out_free) / v(feedback_free)
wrdata known.txt loop_hold loop_free
let loop_hold = -v(out_free) / v(feedback_free)
let loop_free = -v(out_hold) / v(feedback_hold)
wrdata swapped.txt loop_hold loop_free
let loop_hold = v(out_hold) / v(feedback_hold)
let loop_free = -v(out_free) / v(feedback_free)
wrdata positive.txt loop_hold loop_free

* operating point record
echo "cell_w_hold 4e-05" > op_known.txt
echo "cell_l_hold 1e-06" >> op_known.txt
echo "cell_nf_hold 4" >> op_known.txt
echo "copy_w_hold 4e-05" >> op_known.txt
echo "copy_l_hold 1e-06" >> op_known.txt
echo "copy_nf_hold 4" >> op_known.txt
echo "cell_w_free 4e-05" >> op_known.txt
echo "cell_l_free 1e-06" >> op_known.txt
echo "cell_nf_free 4" >> op_known.txt
echo "copy_w_free 4e-05" >> op_known.txt
echo "copy_l_free 1e-06" >> op_known.txt
echo "copy_nf_free 4" >> op_known.txt
echo "closed_vcm_hold 0.697825" >> op_known.txt
echo "closed_fg_hold 1.27971" >> op_known.txt
echo "closed_vcm_free 0.697943" >> op_known.txt
echo "closed_fg_free 1.27265" >> op_known.txt
echo "opened_vcm_hold 0.697825" >> op_known.txt
echo "opened_fg_hold 1.27971" >> op_known.txt
echo "opened_vcm_free 0.697943" >> op_known.txt
echo "opened_fg_free 1.27265" >> op_known.txt
.endc
.end
