* hold: macro woken and trimmed with LO and tone live, to the LO release
* ------------------------------------------------------------------
* hold.spice   offset in the hold step with the LO inputs running
* ------------------------------------------------------------------
.include common/function_body.spice

* The LO pins carry sines from the start, as in the function bench, and
* the buffered pulses from 0.9 us after pd falls, 205 ns before hold
* falls and 270 ns before the first comparator decision, so that real
* edges run through every decision of the trim and the whole hold step.
* Typical samples 1 and 2 read -1.807 / 0.266 and 0.345 / -2.848 mV (I
* / Q), the same to 0.001 mV as with pulses from the start in the
* clean-clone CI run of commit f9eefad, and took 7.7 CPU minutes a run
* side by side on a loaded machine (signoff sim hold --samples 2, a copy
* of commit 9a821de with this driver), where the CI run's took 12.7 and
* 14.5 minutes. The instance
* stays between the pins and the macro, as in earlier runs: a netlist
* with it after the macro and one more driver defined but unused read
* 1.66 in place of 2.08 mV in typical sample 1.
xlo  lo_0 lo_90 lo_180 lo_270 vdrv 0 lo_drive_quiet flo={flo} quiet={pd_fall + 0.9u}

.include common/function_macro.spice

* The same run as the function bench, ended 75 ns after the LO is
* released, 2.03 us after pd falls, since the hold offset is read in
* the clock cycle before.
.param stop={pd_fall + 2.1u}
.csparam fclk={fclk} pd_fall={pd_fall} stop={stop}

.control
* ngspice lowers trtol to 1 beside the cosim sequencer's XSPICE devices;
* here it is set back to 7. The LO chains stay gated until the last 75 ns,
* after the hold offset is read, so until then the pin pulses reach no
* switch. Typical samples 1 and 2 read 0.0416 / -0.4391 and 2.2747 /
* -0.1998 mV (I / Q) against 0.0419 / -0.4390 and 2.2743 / -0.1998 mV
* with trtol 1 (signoff sim hold --corner typical --samples 2 on the
* circuit of commit f2f8b6d, 18.5 minutes a run with six runs side by
* side, against the clean-clone CI run of commit c6de6ff, whose runs took
* 23 and 24 minutes on a more loaded machine). The function bench, whose
* LO runs through the core, keeps trtol 1: with 7 its ready error read
* 7.28 against 0.68 mV at typical (a copy of that CI run's deck).
set xtrtol=7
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
