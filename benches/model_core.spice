* model_core: switch pair conductance over the LO period, drawn core
* ------------------------------------------------------------------
* model_core.spice   switch pair conductance over the LO period
* ------------------------------------------------------------------
* Run by meas/model.tcl, which puts the corner's header and netlist and
* the project root in place of the @ marks.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/common/drivers.spice

.options klu
.param flo=@FLO@ vcm=0.7 dv=10m
.param settle=4.6n start={settle + 0.1n} stop={start + 4/flo} below={vcm - dv}
.csparam settle={settle} start={start} stop={stop} flo={flo} dv={dv} below={below}

* ------------------------------------------------------------------
* LO path as the top level wires it
* ------------------------------------------------------------------
vdd  vdd  0 {vdd}
ven  en   0 {vdd}
vdrv vdrv 0 {vdd}
xdrive lo_0 lo_90 lo_180 lo_270 vdrv 0 lo_drive flo={flo}

xlorail en vlo vdd 0 lo_rail
xlo0   lo_0   en lo0   vlo 0 lo_chain
xlo90  lo_90  en lo90  vlo 0 lo_chain
xlo180 lo_180 en lo180 vlo 0 lo_chain
xlo270 lo_270 en lo270 vlo 0 lo_chain

xcore rf lo0 lo90 lo180 lo270 en ip in qp qn vlo 0 mixer_core

* ------------------------------------------------------------------
* rf a little above the four outputs, which sit at vcm
* ------------------------------------------------------------------
vrf rf 0 {vcm + dv}
vip ip 0 {vcm}
vin in 0 {vcm}
vqp qp 0 {vcm}
vqn qn 0 {vcm}

* The LO feeds charge into the outputs through the gate capacitance.
* A second run with rf below the outputs takes it out in the difference.
.control
save i(vip) i(vin) i(vqp) i(vqn)
set wr_vecnames
set wr_singlescale
tran 1p $&stop $&settle 5p
wrdata model_core_above.txt i(vip) i(vin) i(vqp) i(vqn)
alter vrf dc = $&below
tran 1p $&stop $&settle 5p
wrdata model_core_below.txt i(vip) i(vin) i(vqp) i(vqn)
echo "lo_frequency $&flo" > model_core_stimulus.txt
echo "rf_step $&dv" >> model_core_stimulus.txt
echo "window_start $&start" >> model_core_stimulus.txt
echo "window_stop $&stop" >> model_core_stimulus.txt
.endc
.end
