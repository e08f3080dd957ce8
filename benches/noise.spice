* noise: output noise with the I+ switch pair held on, an estimate of the DSB noise figure
* ------------------------------------------------------------------
* noise.spice   held-on path noise and transimpedance at IF
* ------------------------------------------------------------------
.include ../spice/pickup_mixer.spice
.include common/sequencer_awake.spice

.options klu=0
.param fif=2e6
.csparam fif={fif}

* ------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}
vclk clk 0 0
vpd  pd  0 0

* LO0 and LO270 high hold the I+ pair on, the others stay off
vhigh lo_high 0 {vdd}
vlow  lo_low  0 0
xb0   lo_high 0 0 vdrv vdrv lo_0   sky130_fd_sc_hd__buf_2
xb90  lo_low  0 0 vdrv vdrv lo_90  sky130_fd_sc_hd__buf_2
xb180 lo_low  0 0 vdrv vdrv lo_180 sky130_fd_sc_hd__buf_2
xb270 lo_high 0 0 vdrv vdrv lo_270 sky130_fd_sc_hd__buf_2

vrf rf_src 0 dc 0 ac 1
rs  rf_src rf_in 50

* test currents for the transimpedance and the switch resistance
irf  0 xdut.rf dc 0 ac 0
itia 0 xdut.ip dc 0 ac 0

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
set wr_vecnames
set wr_singlescale
echo "if_frequency $&fif" > noise_stimulus.txt

noise v(if_ip,if_in) vrf dec 20 1e6 4e6
setplot noise1
wrdata noise.txt onoise_spectrum

* current into the TIA input: the transimpedance
alter vrf ac=0
alter itia ac=1
ac dec 20 1e6 4e6
let out = v(if_ip) - v(if_in)
wrdata noise_tia.txt out

* current into rf: the drop across the held-on pair
alter itia ac=0
alter irf ac=1
ac dec 20 1e6 4e6
let out = v(if_ip) - v(if_in)
let pair = v(xdut.rf) - v(xdut.ip)
wrdata noise_pair.txt out pair
.endc
.end
