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

.param fclk=16e6 ramp=10u pulse_start=12u pulse_stop=12.2u stop=14.8u
.csparam stop={stop} ramp={ramp} pulse_stop={pulse_stop} fclk={fclk}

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
* Time step at the clock edges
* ------------------------------------------------------------------
* These sources drive nothing but their own resistors. Their corners are
* breakpoints that hold the step to 100 ps from 2 ns before to 8.4 ns
* after each crossing of the clock sine, from the first edge after 11.9 us
* to the end, while the ramp runs at the 1 ns limit. With 1 ns steps a
* step that began as the clock buffer started to switch flipped a counter
* flop whose clock had not moved (note on the supply-ramp record). The
* sine crosses mid-supply every half period from a quarter period on, so
* 190.75 periods is its first crossing after 11.9 us.
.param grid_start={190.75 / fclk - 2n}
.subckt step_grid params: start=0 half=31.25n
vgrid grid 0 pulse(0 1 {start} 100p 100p 100p {half})
xload grid 0 0 sky130_fd_pr__res_high_po w=0.35 l=10
.ends step_grid

xgrid0  step_grid start={grid_start + 0.0n}
xgrid1  step_grid start={grid_start + 0.4n}
xgrid2  step_grid start={grid_start + 0.8n}
xgrid3  step_grid start={grid_start + 1.2n}
xgrid4  step_grid start={grid_start + 1.6n}
xgrid5  step_grid start={grid_start + 2.0n}
xgrid6  step_grid start={grid_start + 2.4n}
xgrid7  step_grid start={grid_start + 2.8n}
xgrid8  step_grid start={grid_start + 3.2n}
xgrid9  step_grid start={grid_start + 3.6n}
xgrid10 step_grid start={grid_start + 4.0n}
xgrid11 step_grid start={grid_start + 4.4n}
xgrid12 step_grid start={grid_start + 4.8n}
xgrid13 step_grid start={grid_start + 5.2n}
xgrid14 step_grid start={grid_start + 5.6n}
xgrid15 step_grid start={grid_start + 6.0n}
xgrid16 step_grid start={grid_start + 6.4n}
xgrid17 step_grid start={grid_start + 6.8n}
xgrid18 step_grid start={grid_start + 7.2n}
xgrid19 step_grid start={grid_start + 7.6n}
xgrid20 step_grid start={grid_start + 8.0n}
xgrid21 step_grid start={grid_start + 8.4n}
xgrid22 step_grid start={grid_start + 8.8n}
xgrid23 step_grid start={grid_start + 9.2n}
xgrid24 step_grid start={grid_start + 9.6n}
xgrid25 step_grid start={grid_start + 10.0n}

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
.save v(xdut.s_hold)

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

* the wake-up after the pulse, 35 clock cycles with 16 of hold
meas tran pd_fall   when v(pd)=0.9 fall=1
meas tran hold_on   when v(xdut.s_hold)=0.9 rise=1
meas tran hold_off  when v(xdut.s_hold)=0.9 fall=1
meas tran ready_on  when v(ready)=0.9 rise=1
let wakeup = 1e6 * (ready_on - pd_fall)
let wakeup_cycles = (ready_on - pd_fall) * fclk
let hold_cycles = (hold_off - hold_on) * fclk
let after_start = ready_on + 20n
meas tran after_i avg out_i from=$&after_start to=$&stop
meas tran after_q avg out_q from=$&after_start to=$&stop
let idd_ua = -1e6 * ramp_idd
let por_us = 1e6 * por_release_us
let offset_i = 1e3 * after_i
let offset_q = 1e3 * after_q
let offset = abs(offset_i)
if abs(offset_q) > offset
  let offset = abs(offset_q)
end
echo "ramp_ready_max_v = $&ramp_ready_max"
echo "ramp_bias_en_max_v = $&ramp_bias_en_max"
echo "ramp_idd_ua = $&idd_ua"
echo "por_release_us = $&por_us"
echo "wakeup_after_pulse_us = $&wakeup"
echo "wakeup_cycles = $&wakeup_cycles"
echo "hold_cycles = $&hold_cycles"
echo "offset_after_i_mv = $&offset_i"
echo "offset_after_q_mv = $&offset_q"
echo "offset_after_mv = $&offset"
.endc
.end
