* ------------------------------------------------------------------
* function_body.spice   macro woken with the LO and tone live
* ------------------------------------------------------------------
.include ../../spice/pickup_mixer.spice
.include ../../spice/sequencer_cosim.spice
.include drivers.spice

* reltol relaxed from 1e-3 halves the run time with the LO running; the
* gain bench at typical moved by 0.02 dB. KLU in place of Sparse takes a
* fifth off the gain bench's CPU time and moved its I and Q gains by
* 0.04 dB at most.
.options reltol=3e-3 klu

.param flo=433.92e6 fif=2e6 aoc=10m fclk=16e6 pd_fall=20n

* ------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------
* The bench drivers have a supply of their own, so i(vdd) is the macro's.
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}
xclk clk vdrv 0 clk_drive fclk={fclk}
xpd  pd  vdrv 0 pd_drive fall={pd_fall}

* The decks drive the LO pins. The tone runs from the start, as in use.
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
