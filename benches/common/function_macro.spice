* ------------------------------------------------------------------
* function_macro.spice   tone, macro and loads of the function benches
* ------------------------------------------------------------------
* The tone runs from the start, as in use
vrf rf_src 0 sin(0 {aoc} {flo + fif})
rs  rf_src rf_in 50

* ------------------------------------------------------------------
* Macro and loads
* ------------------------------------------------------------------
xdut vdd 0 rf_in lo_0 lo_90 lo_180 lo_270 clk pd
+ if_ip if_in if_qp if_qn ready pickup_mixer
cip if_ip 0 1p
cin if_in 0 1p
cqp if_qp 0 1p
cqn if_qn 0 1p
cready ready 0 10f

* The coupling cap starts empty, as after power-up
.ic v(xdut.rf)=0

* only what the measurement reads is kept in memory: all nodes took
* about 4 GB a run
.save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(xdut.lo_en) v(ready) v(vdd) i(vdd)
