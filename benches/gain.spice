* gain: conversion gain and I/Q phase, awake view, LO running
* ------------------------------------------------------------------
* gain.spice   conversion gain and I/Q phase, sequencer tied awake
* ------------------------------------------------------------------
.include ../spice/pickup_mixer.spice
.include common/sequencer_awake.spice
.include common/drivers.spice

* reltol relaxed from 1e-3 halves the run time with the LO running; the
* gain bench at typical moved by 0.02 dB. KLU in place of Sparse takes a
* fifth off the gain bench's CPU time and moved its I and Q gains by
* 0.04 dB at most.
.options reltol=3e-3 klu

.param flo=433.92e6 fif=2e6 aoc=10m
* Records start at settle, and the window a little later, on recorded
* points. Settling 150 ns in place of 400 ns read 18.846 against 18.844 dB
* at typical, and I/Q phase errors of 0.119 and 0.126 against 0.138 and
* 0.108 deg in the two typical draws of gain_mismatch, in three quarters
* of the time (signoff sim gain and gain_mismatch --samples 2, commit
* 8804aec and a copy with the new settle). The fit takes out what is left
* of the settling with its ramp term.
.param settle=150n start={settle + 2n} stop={start + 1/fif}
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
* With the shielded core, a 50 ps largest step read 4.9 deg of I/Q
* phase error and a DC term of +2.85 mV on Q at typical, and 20 ps read
* 0.03 deg and 0.11 mV with 18.87 against 18.56 dB, in 464 against
* 483 s. At slow_cold and fast_hot 20 ps read 19.36 and 17.99 dB,
* 0.02 and 0.09 deg, against 19.16 and 17.93 dB, 0.22 and 0.08 deg at
* 50 ps (signoff sim gain at each corner, layout of commit 369e68b and
* a copy with the 20 ps step).
*
* The step is the same share of the LO period at another LO frequency:
* at 868.3 MHz (10.0 ps) the run at typical read 17.29 dB, against
* 16.96 dB with 20 ps (signoff sim gain --at flo=868.3e6, scratch
* copies).
let step_limit = 20e-12 * 433.92e6 / flo
set largest_step = "$&step_limit"
tran 5p $&stop $&settle $largest_step
let out_i = v(if_ip) - v(if_in)
let out_q = v(if_qp) - v(if_qn)
* supply current of the awake macro over the window, at full resolution;
* the LO drivers have a supply of their own
meas tran macro_current avg i(vdd) from=$&start to=$&stop
let supply = v(vdd)[0]
set wr_vecnames
set wr_singlescale
wrdata gain.txt out_i out_q
echo "if_frequency $&fif" > gain_stimulus.txt
echo "source_amplitude $&aoc" >> gain_stimulus.txt
echo "window_start $&start" >> gain_stimulus.txt
echo "window_stop $&stop" >> gain_stimulus.txt
echo "supply $&supply" >> gain_stimulus.txt
echo "supply_current $&macro_current" >> gain_stimulus.txt
echo "lo_frequency $&flo" >> gain_stimulus.txt
echo "largest_step $largest_step" >> gain_stimulus.txt
.endc
.end
