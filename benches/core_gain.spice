* core_gain: conversion gain of the drawn core between the LO chains and the TIAs
* ------------------------------------------------------------------
* core_gain.spice   conversion gain of the drawn switching core
* ------------------------------------------------------------------
.include common/drivers.spice
.include ../build/netlist/lo_rail.spice
.include ../build/netlist/lo_chain.spice
.include ../build/netlist/tia.spice

* reltol and the KLU solver as in the gain bench. With KLU in place of
* Sparse the runs took 86 s of CPU time each on a loaded machine, where
* they took 4.6 to 9.6 minutes in the clean-clone CI run of commit
* b0cf674, and read the same gains and DC terms to 0.01 dB and 0.01 mV
* at typical and fast_hot; at slow_cold Q read 18.797 against 18.793 dB
* and the DC term 0.11 against 0.18 mV (signoff sim
* signoff/mixer_core.toml core_gain at each corner, a copy of commit
* 75dc374 with this option).
.options reltol=3e-3 klu

.param flo=433.92e6 fif=2e6 aoc=10m vcm=0.7
* the bias is ideal here, so the core settles in a few IF time constants
.param settle=100n start={settle + 2n} stop={start + 1/fif}
.csparam fif={fif} aoc={aoc} settle={settle} start={start} stop={stop}

* ------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------
vdd  vdd  0 {vdd}
ven  en   0 {vdd}
vrun run  0 {vdd}
vdrv vdrv 0 {vdd}
xdrive lo_0 lo_90 lo_180 lo_270 vdrv 0 lo_drive flo={flo}

* ------------------------------------------------------------------
* LO path as the top level wires it
* ------------------------------------------------------------------
xlorail en vlo vdd 0 lo_rail
xlo0   lo_0   en lo0   vlo 0 lo_chain
xlo90  lo_90  en lo90  vlo 0 lo_chain
xlo180 lo_180 en lo180 vlo 0 lo_chain
xlo270 lo_270 en lo270 vlo 0 lo_chain

xcore rf lo0 lo90 lo180 lo270 run ip in qp qn vlo 0 mixer_core

* ------------------------------------------------------------------
* 50 ohm source, rf coupling and bias
* ------------------------------------------------------------------
vref  ref    0 {vcm}
vrf   rf_src 0 sin(0 {aoc} {flo + fif})
rs    rf_src rf_in 50
xcac1 rf_in rf sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcac2 rf_in rf sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcac3 rf_in rf sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcac4 rf_in rf sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrbias rf vcm_rf 0 sky130_fd_pr__res_high_po w=0.35 l=19.2
rvcm_rf ref vcm_rf 200

* ------------------------------------------------------------------
* TIAs, biased as in the loop bench, with the pin loads
* ------------------------------------------------------------------
vhold hold 0 0
rvcm_i ref vcm_i 200
ibias_i vdd ib_i 10u
xtia_i ip in if_ip if_in vcm_i ib_i en hold vdd 0 tia
cload_ip if_ip 0 1.02p
cload_in if_in 0 1.02p

rvcm_q ref vcm_q 200
ibias_q vdd ib_q 10u
xtia_q qp qn if_qp if_qn vcm_q ib_q en hold vdd 0 tia
cload_qp if_qp 0 1.02p
cload_qn if_qn 0 1.02p

.control
save v(if_ip) v(if_in) v(if_qp) v(if_qn)
tran 5p $&stop $&settle 50p
let out_i = v(if_ip) - v(if_in)
let out_q = v(if_qp) - v(if_qn)
set wr_vecnames
set wr_singlescale
wrdata gain.txt out_i out_q
echo "if_frequency $&fif" > gain_stimulus.txt
echo "source_amplitude $&aoc" >> gain_stimulus.txt
echo "window_start $&start" >> gain_stimulus.txt
echo "window_stop $&stop" >> gain_stimulus.txt
.endc
.end
