* trim_lo: offset after trim with the LO started after ready, cosim sequencer
* ------------------------------------------------------------------
* trim_lo.spice   offset after trim with the LO running
* ------------------------------------------------------------------
.include ../spice/pickup_mixer.spice
.include ../spice/sequencer_cosim.spice
.include common/drivers.spice

* reltol relaxed from 1e-3 halves the run time with the LO running; the
* gain bench at typical moved by 0.02 dB. KLU in place of Sparse takes a
* fifth off the gain bench's CPU time and moved its I and Q gains by
* 0.04 dB at most.
.options reltol=3e-3 klu

* The offset is averaged over whole LO periods from 90 ns after the LO
* starts, after a common-mode kick has settled (at typical, the corner of
* this bench, the cm_loop bench reads 118.9 ns for a kick with the LO
* parked and 10.6 ns with it running, clean-clone CI run of commit
* c6de6ff), and the run ends 20 periods later, since every
* step with the LO running is costly. The records of the ten typical
* samples of that run, averaged from 90 ns over 20 periods in place of
* from 120 ns over 24, read offsets within 0.66 mV of those printed
* (worst sample 32.66 against 32.60 mV), and the run's LO part is 22%
* shorter.
.param fclk=16e6 flo=433.92e6 pd_fall=100n lo_start=2.6u
.param stop={lo_start + 90n + 20.5/flo}
.csparam fclk={fclk} flo={flo} lo_start={lo_start} stop={stop}

* ------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}
xclk clk vdrv 0 clk_drive fclk={fclk}
xpd  pd  vdrv 0 pd_drive fall={pd_fall}

* LO started once the macro is ready
xlo lo_0 lo_90 lo_180 lo_270 vdrv 0 lo_drive flo={flo} start={lo_start}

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

* only what the measurement reads is kept
.save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(pd) v(ready) v(vdd)
+ v(xdut.cmp_clk) v(xdut.hold)
+ v(xdut.ti5) v(xdut.ti4) v(xdut.ti3) v(xdut.ti2) v(xdut.ti1) v(xdut.ti0)
+ v(xdut.tq5) v(xdut.tq4) v(xdut.tq3) v(xdut.tq2) v(xdut.tq1) v(xdut.tq0)

.control
* trtol stays at 1, where ngspice puts it beside XSPICE devices. Set back
* to 7, it halved the CPU time but moved typical sample 1 from 5.43 /
* -12.92 to 2.75 / -18.17 mV (I / Q), where reltol 1e-3 read 6.48 /
* -12.88 mV (a copy of the deck of the clean-clone CI run of commit
* c6de6ff, rerun by hand).
*
* The 1 ns step limit came from the trim bench, which now takes 2 ns. It
* is kept here, where the offset follows the step control, and it only
* bears on the wake-up. Once the LO starts, the corners of its pulse
* sources are breakpoints, and ngspice holds each step after one to a
* tenth of the gap to the next, so the steps are fine only while the LO
* runs.
tran 0.5n $&stop 0 1n
let out_i = v(if_ip) - v(if_in)
let out_q = v(if_qp) - v(if_qn)
let supply = v(vdd)[0]
echo "clock_frequency $&fclk" > trim_lo_stimulus.txt
echo "stop $&stop" >> trim_lo_stimulus.txt
echo "lo_frequency $&flo" >> trim_lo_stimulus.txt
echo "lo_start $&lo_start" >> trim_lo_stimulus.txt
echo "supply $&supply" >> trim_lo_stimulus.txt

foreach node cmp_clk hold ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0
  let $node = v(xdut.$node)
end
linearize out_i out_q pd ready cmp_clk hold ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0
set wr_vecnames
set wr_singlescale
wrdata trim_lo.txt out_i out_q pd ready cmp_clk hold ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0
.endc
.end
