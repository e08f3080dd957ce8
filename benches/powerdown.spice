* powerdown: supply current after pd rises from the awake state, gate-level sequencer
* ------------------------------------------------------------------
* powerdown.spice   power-down current with LO and clock running
* ------------------------------------------------------------------
.include ../spice/pickup_mixer.spice
.include ../build/logic/sequencer_gates.spice
.include common/drivers.spice

* reltol relaxed from 1e-3 halves the run time with the LO running; the
* gain bench at typical moved by 0.02 dB. KLU in place of Sparse takes a
* fifth off the gain bench's CPU time and moved its I and Q gains by
* 0.04 dB at most.
.options reltol=3e-3 klu

* pd falls at 20 ns and rises at 2.3 us, about 175 ns after ready. With
* pd at 100 ns and 2.5 us and the LO from 100 ns before the window, the
* bench read 0.516 and 2.614 uA at typical and fast_hot, and 0.507 and
* 2.604 uA with these times (100 ps step limit both times; signoff sim
* powerdown, commit 9a821de and a copy).
.param flo=433.92e6 fclk=16e6 pd_fall=20n pd_rise=2.3u
* 43 LO periods centred where the 216 from 1.0 us were: the current
* still falls there (note on the power-down current after pd rises), and
* each LO period costs as much as 3 ns of the rest
.param start={pd_rise + 1.2u} periods=43 stop={start + periods/flo}
.csparam fclk={fclk} pd_rise={pd_rise} start={start} stop={stop}

* ------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------
* The bench drivers have a supply of their own, so i(vdd) is the macro's.
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}
* The clock is a pulse source through the wake-up, whose breakpoints put
* short steps on each clock edge of the gate-level sequencer, and a sine
* from pd rising, since with pulses ngspice stopped on "timestep too
* small" at a clock edge in power-down (drivers.spice).
xclk clk vdrv 0 clk_drive_pulse_sine fclk={fclk} pulses_until={pd_rise}
* The LO starts 30 ns before the averaging window, which keeps the run
* short. The bias state that power-down must remove does not depend on it.
xlo  lo_0 lo_90 lo_180 lo_270 vdrv 0 lo_drive flo={flo} start={start - 30n}

* pd falls to wake the macro, then rises again
xpd pd vdrv 0 pd_drive fall={pd_fall} rise={pd_rise}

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

* only what the measurement reads is kept in memory
.save v(pd) v(ready) v(vdd) i(vdd)

.control
* With the sine clock, the gate-level sequencer needed a 100 ps step
* limit through the wake-up: at slow_cold, with 250 ps or 1 ns, ready
* never rose, since the steps fell across its clock edges. The pulse
* clock's breakpoints keep the edges resolved with a 1 ns limit: the
* macro woke in 33.69 to 33.70 clock cycles at the three corners and read
* 0.507, 0.412 and 2.603 uA at typical, slow_cold and fast_hot, against
* 0.507 and 2.604 uA at typical and fast_hot with the sine clock and
* 100 ps, and took 3.3 to 3.8 minutes of CPU time a run against 12.3 at
* fast_hot (signoff sim powerdown at each corner, on a loaded machine).
tran 0.5n $&stop 0 1n

* whole LO periods from 1.2 us after pd rises, at full resolution
meas tran powerdown_current avg i(vdd) from=$&start to=$&stop
let supply = v(vdd)[0]
echo "pd_rise $&pd_rise" > powerdown_stimulus.txt
echo "window_start $&start" >> powerdown_stimulus.txt
echo "window_stop $&stop" >> powerdown_stimulus.txt
echo "supply $&supply" >> powerdown_stimulus.txt
echo "supply_current $&powerdown_current" >> powerdown_stimulus.txt
echo "clock_frequency $&fclk" >> powerdown_stimulus.txt

linearize pd ready
set wr_vecnames
set wr_singlescale
wrdata powerdown.txt pd ready
.endc
.end
