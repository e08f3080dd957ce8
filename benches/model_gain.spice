* model_gain: conversion gain of the channel on transistors, for the model
* ------------------------------------------------------------------
* model_gain.spice   conversion gain on transistors, for the model
* ------------------------------------------------------------------
* The gain bench's circuit with a shorter settle and window, run by
* meas/model.tcl, which puts the corner's header and netlist, the project
* root and the run's timing in place of the @ marks. The deck also
* averages the macro's supply current over the window, so that the run
* gives the 868.3 MHz rows their gain, I/Q phase and power.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/pickup_mixer.spice
.include @ROOT@/benches/common/sequencer_awake.spice
.include @ROOT@/benches/common/drivers.spice

.options reltol=3e-3 klu

.param flo=@FLO@ fif=2e6 aoc=10m
.param settle=@SETTLE@ start={settle + 2n} stop={start + @SPAN@/fif}
.csparam flo={flo} fif={fif} aoc={aoc} settle={settle} start={start} stop={stop}

* ------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------
vdd  vdd 0 {vdd}
vclk clk 0 0
vpd  pd  0 0
vdrv vdrv 0 {vdd}
xlo lo_0 lo_90 lo_180 lo_270 vdrv 0 lo_drive flo={flo}

* 50 ohm source, open-circuit amplitude aoc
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

.control
save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(vdd) i(vdd)
tran 5p $&stop $&settle @STEP@
let out_i = v(if_ip) - v(if_in)
let out_q = v(if_qp) - v(if_qn)
* supply current of the awake macro over the window; the LO drivers have
* a supply of their own
meas tran macro_current avg i(vdd) from=$&start to=$&stop
let supply = v(vdd)[0]
set wr_vecnames
set wr_singlescale
wrdata model_gain.txt out_i out_q
echo "if_frequency $&fif" > model_gain_stimulus.txt
echo "source_amplitude $&aoc" >> model_gain_stimulus.txt
echo "window_start $&start" >> model_gain_stimulus.txt
echo "window_stop $&stop" >> model_gain_stimulus.txt
echo "supply $&supply" >> model_gain_stimulus.txt
echo "supply_current $&macro_current" >> model_gain_stimulus.txt
echo "lo_frequency $&flo" >> model_gain_stimulus.txt
.endc
.end
