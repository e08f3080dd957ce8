* function: whole macro woken, trimmed and receiving, cosim sequencer
* ------------------------------------------------------------------
* function.spice   wake-up, trim and reception with LO and tone live
* ------------------------------------------------------------------
.include common/function_body.spice

* pd falls at 20 ns and the reception window starts 230 ns after ready,
* which rises 2.17 us after pd falls. With pd at 100 ns and the window
* 350 ns after ready, the run was 6% longer.
.param stop=2.9u window={1/fif}
.csparam flo={flo} fif={fif} aoc={aoc} fclk={fclk} pd_fall={pd_fall} stop={stop} window={window}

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
