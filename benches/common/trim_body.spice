* ------------------------------------------------------------------
* trim_body.spice   macro woken and trimmed with the LO inputs low
* ------------------------------------------------------------------
.include ../../spice/pickup_mixer.spice
.include ../../spice/sequencer_cosim.spice
.include drivers.spice

* The CPU times below are of typical sample 1 of signoff sim
* signoff/pickup_mixer.toml trim --corner typical --samples 3, rerun with
* rusage after each change. KLU in place of Sparse cut the CPU time from
* 103 to 42 s, and every printed figure was unchanged. reltol relaxed from
* 1e-3 cut the Newton iterations from 22200 to 16201 and the CPU time to
* 37 s, and moved the offsets by 0.0002 mV at most.
.options klu reltol=3e-3

* The run ends 150 ns after ready, where the measurement needs 100 ns.
* Ending at 2.4 in place of 2.6 us cut the iterations to 15311 and the
* CPU time to 34 s, and moved the offsets after trim by 0.001 mV.
*
* With these and the step limit below, every code and wake-up time was
* kept and the offsets moved by 0.03 mV at most, over trim at typical
* (--samples 3), at slow_cold and fast_hot (--samples 0, then 2) and
* trim_inject at the three corners. The CPU time fell from 578 to 194 s
* over the six runs at slow_cold and fast_hot, and from 1777 to 608 s
* over trim_inject.
.param fclk=16e6 pd_fall=100n stop=2.4u
.csparam fclk={fclk} stop={stop}

* ------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}
xclk clk vdrv 0 clk_drive fclk={fclk}
xpd  pd  vdrv 0 pd_drive fall={pd_fall}

* LO drivers held low past the end of the run
xlo lo_0 lo_90 lo_180 lo_270 vdrv 0 lo_drive start=1

vrf rf_src 0 0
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

* Only what the measurement reads is kept. Saving every node took 116 s
* of CPU time against 103 s, and every printed figure was unchanged.
.save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(pd) v(ready) v(vdd)
+ v(xdut.cmp_clk) v(xdut.hold)
+ v(xdut.ti5) v(xdut.ti4) v(xdut.ti3) v(xdut.ti2) v(xdut.ti1) v(xdut.ti0)
+ v(xdut.tq5) v(xdut.tq4) v(xdut.tq3) v(xdut.tq2) v(xdut.tq1) v(xdut.tq0)

.control
* trtol stays at 1, where ngspice puts it beside the cosim sequencer's
* XSPICE devices. Set back to 7, it cut the Newton iterations by 40%,
* but one decision went the other way in both fast_hot samples and in 5
* of the 18 injected cases (note "Trim codes move with the truncation
* error tolerance").
*
* A 2 ns step limit in place of 1 ns cut the Newton iterations of sample 1
* by 13% and the CPU time of the 27 runs above from 1076 to 896 s, on a
* shared machine where reruns of one deck spread by a tenth. Every code
* was kept, and the offsets moved by 0.01 mV at most.
tran 0.5n $&stop 0 2n
let out_i = v(if_ip) - v(if_in)
let out_q = v(if_qp) - v(if_qn)
let cm_i = (v(if_ip) + v(if_in)) / 2
let cm_q = (v(if_qp) + v(if_qn)) / 2
let supply = v(vdd)[0]
echo "clock_frequency $&fclk" > trim_stimulus.txt
echo "stop $&stop" >> trim_stimulus.txt
echo "supply $&supply" >> trim_stimulus.txt

foreach node cmp_clk hold ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0
  let $node = v(xdut.$node)
end
linearize out_i out_q cm_i cm_q pd ready cmp_clk hold ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0
set wr_vecnames
set wr_singlescale
wrdata trim.txt out_i out_q cm_i cm_q pd ready cmp_clk hold ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0
.endc
