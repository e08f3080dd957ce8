* vdd_ramp: supply ramp with pd held low and the clock running, gate-level sequencer
* ------------------------------------------------------------------
* vdd_ramp.spice   supply ramp with pd low, then a pd pulse
* ------------------------------------------------------------------
* vdd and the host pins ramp together over 10 us while pd is held low,
* as from a host whose pin is low through its own boot. The sequencer
* must stay in reset with ready low until pd has been high. pd is then
* pulsed at 12 us, and the wake-up and trim that follow are measured.
.include ../spice/pickup_mixer.spice
.include ../build/logic/sequencer_gates.spice
.include ../benches/common/drivers.spice

* At the default reltol of 1e-3, gear with 1 ns steps flipped both
* synchroniser flops on a falling clock edge after the pd pulse, with their
* reset high; at 1e-4 (or with trap) they hold. See the note on the
* supply-ramp record.
.options reltol=1e-4

.param fclk=16e6 ramp=10u pulse_start=12u pulse_stop=12.2u stop=15.5u
.csparam stop={stop} ramp={ramp} pulse_stop={pulse_stop}

* ------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------
vdd  vdd  0 pwl(0 0 {ramp} {vdd})
vdrv vdrv 0 pwl(0 0 {ramp} {vdd})
xclk clk vdrv 0 clk_drive_sine fclk={fclk}
xlo  lo_0 lo_90 lo_180 lo_270 vdrv 0 lo_drive start=1

* pd low through the ramp, one 200 ns pulse, then low
vpd  pd_src 0 pwl(0 0 {pulse_start} 0 {pulse_start + 200p} {vdd} {pulse_stop} {vdd} {pulse_stop + 200p} 0)
rpd  pd_src pd_in 100
xpd  pd_in 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2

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

.save v(pd) v(ready) v(vdd) i(vdd) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(xdut.bias_en) v(xdut.por_n)

.control
tran 1n $&stop 0 1n
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
let out_i = v(if_ip) - v(if_in)
let out_q = v(if_qp) - v(if_qn)

* the ramp and the wait with pd low
meas tran ramp_ready_max   max v(ready)          from=0 to=$&pulse_stop
meas tran ramp_bias_en_max max v(xdut.bias_en)   from=$&ramp to=$&pulse_stop
meas tran ramp_idd         avg i(vdd)            from=$&ramp to=11.9u
meas tran por_release_us   when v(xdut.por_n)=0.9 rise=1

* the wake-up after the pulse
meas tran pd_fall   when v(pd)=0.9 fall=1
meas tran ready_on  when v(ready)=0.9 rise=1
let wakeup = 1e6 * (ready_on - pd_fall)
let after_start = ready_on + 20n
meas tran after_i avg out_i from=$&after_start to=$&stop
meas tran after_q avg out_q from=$&after_start to=$&stop
let idd_ua = -1e6 * ramp_idd
let por_us = 1e6 * por_release_us
let offset_i = 1e3 * after_i
let offset_q = 1e3 * after_q
echo "ramp_ready_max_v = $&ramp_ready_max"
echo "ramp_bias_en_max_v = $&ramp_bias_en_max"
echo "ramp_idd_ua = $&idd_ua"
echo "por_release_us = $&por_us"
echo "wakeup_after_pulse_us = $&wakeup"
echo "offset_after_i_mv = $&offset_i"
echo "offset_after_q_mv = $&offset_q"
.endc
.end
