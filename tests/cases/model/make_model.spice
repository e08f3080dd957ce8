* make_model: generates the channel model test records with known answers
* ------------------------------------------------------------------
* make_model.spice   known-answer records for meas/model.tcl
* ------------------------------------------------------------------
* Run with "ngspice -b make_model.spice" in this folder. It writes the
* records below.
*   core_above.txt, core_below.txt  each path conducts 40 ohm for 25% of
*       the LO period with rf 10 mV above or below its output, under an
*       LO feedthrough of 1 mA that does not follow rf; ip, qp, in and
*       qn take the four quarters in turn
*   core_narrow_above.txt, core_narrow_below.txt  windows of 20% at 50 ohm
*   core_flat.txt    the feedthrough alone, no window
*   core_stimulus.txt
*   tia_ac.txt       Rf 2.2 kohm, Cf 4.5 pF, a single-pole gain of 300
*       with its pole at 2 MHz, 400 ohm from each input, at 2 to 4 MHz
*   tia_stimulus.txt
*   tia_up.txt, tia_down.txt  2 kohm into a limiter that saturates at
*       1.2 V with a knee of 3, from zero up and down to 1.2 mA
*   tia_up_low.txt, tia_down_low.txt  as tia_up and tia_down,
*       saturating at 1.0 V
.param flo=433.92e6 period={1/flo} edge=2p
.param level=0.25m share=0.25
.param start={1.5*period} stop={start + 4*period}
.csparam start={start} stop={stop}

* ------------------------------------------------------------------
* Switch pair conductance
* ------------------------------------------------------------------
* each path's window current and the feedthrough into a 0 V source, as
* in the core run
.subckt path out params: delay=0
iwindow 0 out pulse(0 {level} {delay} {edge} {edge} {share*period - edge} {period})
ifeed   0 out sin(0 1m {flo} 0 0 30)
.ends path
xip nip path delay=0
xqp nqp path delay={0.25*period}
xin nin path delay={0.5*period}
xqn nqn path delay={0.75*period}
vip nip 0 0
vqp nqp 0 0
vin nin 0 0
vqn nqn 0 0

* ------------------------------------------------------------------
* TIA
* ------------------------------------------------------------------
* a linear TIA: gain stage with one pole, split to the outputs, Rf and Cf
* across, the load resistors and 1 A of differential current in
.param rf=2.2k cf=4.5p gain=300 pole=2e6 rload=400
vdrive drive 0 dc 0 ac 1
gp 0 inp drive 0 0.5
gn inn 0 drive 0 0.5
rlp inp 0 {rload}
rln inn 0 {rload}
epole x 0 inp inn {gain}
rpole x y 1k
cpole y 0 {1/(2*3.141592653589793*pole*1k)}
eoutp outp 0 y 0 0.5
eoutn outn 0 y 0 -0.5
rfp inp outn {rf}
cfp inp outn {cf}
rfn inn outp {rf}
cfn inn outp {cf}

* limiter y = x / (1 + (x / saturation)^6)^(1/6), knee 3, on 2 kohm
bsat   sat   0 v = {2k} * v(drive) / (1 + (abs({2k} * v(drive)) / 1.2)**6)**(1/6)
bsatlo satlo 0 v = {2k} * v(drive) / (1 + (abs({2k} * v(drive)) / 1.0)**6)**(1/6)
rsat   sat   0 1k
rsatlo satlo 0 1k

.control
set wr_vecnames
set wr_singlescale

* switch pair records
tran 1p $&stop 0 5p
wrdata core_above.txt i(vip) i(vin) i(vqp) i(vqn)
alterparam level=-0.25m
reset
tran 1p $&stop 0 5p
wrdata core_below.txt i(vip) i(vin) i(vqp) i(vqn)
alterparam level=0.2m
alterparam share=0.2
reset
tran 1p $&stop 0 5p
wrdata core_narrow_above.txt i(vip) i(vin) i(vqp) i(vqn)
alterparam level=-0.2m
reset
tran 1p $&stop 0 5p
wrdata core_narrow_below.txt i(vip) i(vin) i(vqp) i(vqn)
alterparam level=0
reset
tran 1p $&stop 0 5p
wrdata core_flat.txt i(vip) i(vin) i(vqp) i(vqn)
echo "lo_frequency 433.92e6" > core_stimulus.txt
echo "rf_step 0.01" >> core_stimulus.txt
echo "window_start $&start" >> core_stimulus.txt
echo "window_stop $&stop" >> core_stimulus.txt

* TIA records
ac lin 3 2e6 4e6
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)
wrdata tia_ac.txt input output
echo "if_frequency 2e6" > tia_stimulus.txt
echo "load_resistance 400" >> tia_stimulus.txt

dc vdrive 0 1.2m 40u
let current = v(drive)
let input = current * 0.01
let output = v(sat)
let common = 0.7 + 0 * current
wrdata tia_up.txt current input output common
let output = v(satlo)
wrdata tia_up_low.txt current input output common
dc vdrive 0 -1.2m -40u
let current = v(drive)
let input = current * 0.01
let output = v(sat)
let common = 0.7 + 0 * current
wrdata tia_down.txt current input output common
let output = v(satlo)
wrdata tia_down_low.txt current input output common
.endc
.end
