* hold: macro woken and trimmed with LO and tone live, to the LO release
* ------------------------------------------------------------------
* hold.spice   offset in the hold step with the LO inputs running
* ------------------------------------------------------------------
.include common/function_body.spice

* LO pulses from the start, with real edges through the trim. The
* instance stays between the pins and the macro, as in earlier runs. A
* netlist with it after the macro and one more driver defined but unused
* read 1.66 in place of 2.08 mV in typical sample 1.
xlo  lo_0 lo_90 lo_180 lo_270 vdrv 0 lo_drive flo={flo}

.include common/function_macro.spice

* The same run as the function bench, ended 75 ns after the LO is
* released, 2.03 us after pd falls, since the hold offset is read in
* the clock cycle before.
.param stop={pd_fall + 2.1u}
.csparam fclk={fclk} pd_fall={pd_fall} stop={stop}

.control
tran 50p $&stop 0 200p
let out_i = v(if_ip) - v(if_in)
let out_q = v(if_qp) - v(if_qn)
let lo_en = v(xdut.lo_en)
let supply = v(vdd)[0]

echo "clock_frequency $&fclk" > hold_stimulus.txt
echo "pd_fall $&pd_fall" >> hold_stimulus.txt
echo "supply $&supply" >> hold_stimulus.txt

linearize out_i out_q lo_en
set wr_vecnames
set wr_singlescale
wrdata hold.txt out_i out_q lo_en
.endc
.end
