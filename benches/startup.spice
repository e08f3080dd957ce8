bias start-up from power-down release and supply ramps
* ------------------------------------------------------------------
* startup.spice   bias settling, vcm and power-on reset
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------
* The supply ramps from 0 to vdd until tr, or is steady with steady = 1.
* en is released at ten, or follows the supply with enh = 1.
.param steady=0 tr=10u ten=11u enh=0
vsupply vdd 0 pwl(0 {vdd * steady} {tr} {vdd})
venable en_src 0 pwl(0 {vdd * steady * enh} {tr} {vdd * enh} {ten} {vdd * enh} {ten + 100p} {vdd})
xenable en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------
* Bias and its loads
* ------------------------------------------------------------------
xdut en tia_i tia_q dac_i dac_q vcm por_n vdd 0 bias

* Each current output lands on a diode like the trim DAC input
* (22 units of 0.6 / 4 um), through a probe source.
vprobe1 tia_i load1 0
vprobe2 tia_q load2 0
vprobe3 dac_i load3 0
vprobe4 dac_q load4 0
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=4 mult=22 m=22
xload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=4 mult=22 m=22
xload3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=4 mult=22 m=22
xload4 load4 load4 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=4 mult=22 m=22

* vcm holds the TIA inputs and the rf node, modelled as 20 pF and
* 20 kohm to ground
cvcm vcm 0 20p
rvcm vcm 0 20k

* ------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------
.control
set wr_vecnames
set wr_singlescale

* power-down release with the supply steady
alterparam steady = 1
alterparam tr = 10n
alterparam ten = 1u
alterparam enh = 0
reset
tran 1n 4u
let ib_tia_i = i(vprobe1)
let ib_tia_q = i(vprobe2)
let ib_dac_i = i(vprobe3)
let ib_dac_q = i(vprobe4)
let idd = -i(vsupply)
wrdata release.txt ib_tia_i ib_tia_q ib_dac_i ib_dac_q v(vdd) v(en) v(por_n) v(vcm) idd
destroy all

* 10 us ramp, en released after it
alterparam steady = 0
alterparam tr = 10u
alterparam ten = 11u
alterparam enh = 0
reset
tran 2n 14u
let ib_tia_i = i(vprobe1)
let ib_tia_q = i(vprobe2)
let ib_dac_i = i(vprobe3)
let ib_dac_q = i(vprobe4)
wrdata ramp_10us_en_low.txt ib_tia_i ib_tia_q ib_dac_i ib_dac_q v(vdd) v(en) v(por_n) v(vcm)
destroy all

* 10 us ramp, en high during it
alterparam enh = 1
reset
tran 2n 13u
let ib_tia_i = i(vprobe1)
let ib_tia_q = i(vprobe2)
let ib_dac_i = i(vprobe3)
let ib_dac_q = i(vprobe4)
wrdata ramp_10us_en_high.txt ib_tia_i ib_tia_q ib_dac_i ib_dac_q v(vdd) v(en) v(por_n) v(vcm)
destroy all

* 1 ms ramp, en released after it
alterparam tr = 1m
alterparam ten = 1.001m
alterparam enh = 0
reset
tran 10n 1.004m 0 0.5u
let ib_tia_i = i(vprobe1)
let ib_tia_q = i(vprobe2)
let ib_dac_i = i(vprobe3)
let ib_dac_q = i(vprobe4)
wrdata ramp_1ms_en_low.txt ib_tia_i ib_tia_q ib_dac_i ib_dac_q v(vdd) v(en) v(por_n) v(vcm)
destroy all

* 1 ms ramp, en high during it
alterparam enh = 1
reset
tran 10n 1.003m 0 0.5u
let ib_tia_i = i(vprobe1)
let ib_tia_q = i(vprobe2)
let ib_dac_i = i(vprobe3)
let ib_dac_q = i(vprobe4)
wrdata ramp_1ms_en_high.txt ib_tia_i ib_tia_q ib_dac_i ib_dac_q v(vdd) v(en) v(por_n) v(vcm)
destroy all
.endc
.end
