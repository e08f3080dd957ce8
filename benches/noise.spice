* noise: TIA output noise with the running core's source impedance, an estimate of the DSB noise figure from .noise
* ------------------------------------------------------------------
* noise.spice   DSB noise figure estimate from .noise
* ------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the figure is an estimate.
* The LO inputs are held low and every switch is off. Each TIA input
* goes to rf through (Rs + Ron) / w, the baseband resistance that a path
* of the running core shows when it conducts for a share w of the LO
* period, as in the running case of tia_loop. meas/noise.tcl, which runs
* this deck, puts in Ron and w from a short LO run of the drawn core at
* the run's LO frequency (the model bench's model_core deck), with the
* corner's header and netlist and the project root in place of the @
* marks. The Rs / w part carries no noise here because the script adds
* the source noise at 290 K. The Ron / w part is noisy at the corner
* temperature.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/pickup_mixer.spice
.include @ROOT@/benches/common/sequencer_awake.spice

.options klu=0
.param fif=2e6 rs=50 ron=@RON@ window=@WINDOW@
.csparam fif={fif}
.csparam rs={rs}
.csparam ron={ron}
.csparam window={window}

* ------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}
vclk clk  0 0
vpd  pd   0 0

vlow  lo_low 0 0
xb0   lo_low 0 0 vdrv vdrv lo_0   sky130_fd_sc_hd__buf_2
xb90  lo_low 0 0 vdrv vdrv lo_90  sky130_fd_sc_hd__buf_2
xb180 lo_low 0 0 vdrv vdrv lo_180 sky130_fd_sc_hd__buf_2
xb270 lo_low 0 0 vdrv vdrv lo_270 sky130_fd_sc_hd__buf_2

vrf rf_src 0 dc 0 ac 0
rs  rf_src rf_in 50

* ------------------------------------------------------------------
* Source network of the running core
* ------------------------------------------------------------------
rsource_ip xdut.rf   src_ip {rs/window} noisy=0
rswitch_ip src_ip    xdut.ip {ron/window}
rsource_in xdut.rf   src_in {rs/window} noisy=0
rswitch_in src_in    xdut.in {ron/window}
rsource_qp xdut.rf   src_qp {rs/window} noisy=0
rswitch_qp src_qp    xdut.qp {ron/window}
rsource_qn xdut.rf   src_qn {rs/window} noisy=0
rswitch_qn src_qn    xdut.qn {ron/window}

* test current into the I+ input for the transimpedance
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
echo "source_ohm $&rs" >> noise_stimulus.txt
echo "switch_ohm $&ron" >> noise_stimulus.txt
echo "window $&window" >> noise_stimulus.txt

noise v(if_ip,if_in) vrf dec 20 1e6 4e6
setplot noise1
wrdata noise.txt onoise_spectrum

* current into the I+ input, with the source network in place
alter itia ac=1
ac dec 20 1e6 4e6
let out = v(if_ip) - v(if_in)
wrdata noise_tia.txt out
.endc
.end
