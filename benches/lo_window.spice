* lo_window: final LO gate windows with the core loaded by running TIAs
* ------------------------------------------------------------------
* lo_window.spice   LO gate windows, adjacent overlap and I/Q skew
* ------------------------------------------------------------------
.include common/drivers.spice

* KLU in place of Sparse read every figure the same at the three corners
* and both bands, in 1.0 CPU minute a run against 2.0 (signoff sim
* lo_window at each corner, a copy of commit 75dc374 with this option,
* against its runs without it on the same loaded machine)
.options klu

.param flo=433.92e6 vcm=0.7 duty=0.5
.param settle=40n periods=5 stop={settle + periods/flo}
.csparam flo={flo} settle={settle} stop={stop}

* ------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------
vdd  vdd  0 {vdd}
ven  en   0 {vdd}
vrun run  0 {vdd}
vdrv vdrv 0 {vdd}
xdrive lo_0 lo_90 lo_180 lo_270 vdrv 0 lo_drive flo={flo} duty={duty}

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
* rf coupling and bias, 50 ohm source at rest
* ------------------------------------------------------------------
vref  ref    0 {vcm}
rsrc  rf_in  0 50
xcac1 rf_in rf sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcac2 rf_in rf sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcac3 rf_in rf sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcac4 rf_in rf sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrbias rf vcm_rf 0 sky130_fd_pr__res_high_po w=0.35 l=19.2
rvcm_rf ref vcm_rf 200

* ------------------------------------------------------------------
* Running TIAs, biased as in the loop bench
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

* ------------------------------------------------------------------
* Switch threshold from a replica switch
* ------------------------------------------------------------------
* The threshold is the gate voltage at which one switch, source at vcm
* and 50 mV across it, carries 0.1 uA per square (53 uA), so a window
* counts from the first weak conduction.
vgate  rep_g 0 0
vdrain rep_d 0 {vcm + 50m}
vsource rep_s 0 {vcm}
xrep rep_d rep_g rep_s 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.0036 nrs=0.0036

.control
save v(xcore.g0) v(xcore.g90) v(xcore.g180) v(xcore.g270) v(rep_g) i(vdrain)
dc vgate 0.4 1.9 25m
meas dc threshold find v(rep_g) when i(vdrain)=-53.3u
set threshold = $&threshold
tran 2p $&stop $&settle 5p
let g0 = v(xcore.g0)
let g90 = v(xcore.g90)
let g180 = v(xcore.g180)
let g270 = v(xcore.g270)
set wr_vecnames
set wr_singlescale
wrdata lo_window.txt g0 g90 g180 g270
echo "lo_frequency $&flo" > lo_window_stimulus.txt
echo "threshold $threshold" >> lo_window_stimulus.txt
.endc
.end
