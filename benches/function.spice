* function: whole macro woken, trimmed and receiving, cosim sequencer
* ------------------------------------------------------------------
* function.spice   wake-up, trim and reception with LO and tone live
* ------------------------------------------------------------------
.include common/function_body.spice
.include common/function_macro.spice

* pd falls at 20 ns and the reception window starts 230 ns after ready,
* which rises 2.17 us after pd falls. With pd at 100 ns and the window
* 350 ns after ready, the run was 6% longer.
.param stop=2.9u window={1/fif}
.csparam flo={flo} fif={fif} aoc={aoc} fclk={fclk} pd_fall={pd_fall} stop={stop} window={window}

* The LO pins carry sines until 1.9 us after pd falls, 140 ns before
* lo_en releases the LO chains, and the buffered pulses from then on. The
* pulse edges set the steps through the whole trim, where the gated
* chains pass nothing on. The run at typical took 1235 s of CPU time
* against 2034 s (89728 against 146591 time points) and read 19.05
* against 19.04 dB, 12.02 mW both times and a ready error of 1.43
* against 1.33 mV (signoff sim signoff/pickup_mixer.toml function
* --corner typical, commit 7d8686c and this deck). Pulses without
* breakpoints (tanh of a sine into the buffers) took 2121 s.
xlo lo_0 lo_90 lo_180 lo_270 vdrv 0 lo_drive_quiet flo={flo} quiet={pd_fall + 1.9u}

.control
* The output step sets the record grid. The LO pulse corners are
* breakpoints that keep the steps short, so a 200 ps limit in place of
* 50 ps took 9% off the first 400 ns at typical (245 against 268 s)
* and moved the gain by 0.01 dB over the whole run.
tran 50p $&stop 0 200p
let out_i = v(if_ip) - v(if_in)
let out_q = v(if_qp) - v(if_qn)
let lo_en = v(xdut.lo_en)
let ready = v(ready)

* supply current over the reception window, averaged at full resolution
let window_start = stop - window
meas tran macro_current avg i(vdd) from=$&window_start to=$&stop
let supply = v(vdd)[0]
let active_power = -macro_current * supply

echo "if_frequency $&fif" > function_stimulus.txt
echo "lo_frequency $&flo" >> function_stimulus.txt
echo "source_amplitude $&aoc" >> function_stimulus.txt
echo "clock_frequency $&fclk" >> function_stimulus.txt
echo "pd_fall $&pd_fall" >> function_stimulus.txt
echo "window_start $&window_start" >> function_stimulus.txt
echo "window_stop $&stop" >> function_stimulus.txt
echo "active_power $&active_power" >> function_stimulus.txt
echo "supply $&supply" >> function_stimulus.txt

linearize out_i out_q lo_en ready
set wr_vecnames
set wr_singlescale
wrdata function.txt out_i out_q lo_en ready
.endc
.end
