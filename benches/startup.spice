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
* Bias
* ------------------------------------------------------------------
* The loads draw from vdd outside vprobe_vdd, so idd is the bias cell's
* own supply current.
vprobe_vdd vdd vdd_bias 0
xdut en tia_i tia_q dac_i dac_q vcm por_n vdd_bias 0 bias

vprobe1 tia_i ibias_tia_i 0
vprobe2 tia_q ibias_tia_q 0
vprobe3 dac_i ibias_dac_i 0
vprobe4 dac_q ibias_dac_q 0

* ------------------------------------------------------------------
* TIAs in hold and trim DACs at code zero
* ------------------------------------------------------------------
* hold is high as in the settle step, so the TIA input capacitors hang
* on vcm through the hold switches.
xtie 0 0 vdd vdd hold low sky130_fd_sc_hd__conb_1

xtia_i inp_i inn_i outp_i outn_i vcm ibias_tia_i en hold vdd 0 tia
xdac_i inp_i inn_i low low low low low low low en ibias_dac_i vdd 0 trim_dac
cload_ip outp_i 0 1p
cload_in outn_i 0 1p

xtia_q inp_q inn_q outp_q outn_q vcm ibias_tia_q en hold vdd 0 tia
xdac_q inp_q inn_q low low low low low low low en ibias_dac_q vdd 0 trim_dac
cload_qp outp_q 0 1p
cload_qn outn_q 0 1p

* ------------------------------------------------------------------
* RF input
* ------------------------------------------------------------------
* 20 pF coupling cap from a 50 ohm source at 0 V, rf bias to vcm
vsource source 0 0
rsource source rf_in 50
xcac1 rf_in rf sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcac2 rf_in rf sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcac3 rf_in rf sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcac4 rf_in rf sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrbias rf vcm 0 sky130_fd_pr__res_high_po w=0.35 l=19.2

* ------------------------------------------------------------------
* Designed current
* ------------------------------------------------------------------
* The settling band is taken around the current that the reference gives
* at this corner in its conducting state, not around 10 uA, because RREF
* (res_high_po) follows its corner by -25% to +30% and the current with
* it. That state comes from an operating point with the supply steady and
* en high, where the nodeset puts g1 near Vgs of MN1 so that the start-up
* circuit has no part in it. A reference that stays off in a transient
* case then misses this current and gives no figure. Every other case
* starts with vdd at 0 or en low, where the reference has only its off
* state, so the nodeset cannot move them.
.nodeset v(xdut.g1)=0.6

* ------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------
.control
set wr_vecnames
set wr_singlescale
save i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe_vdd) v(vdd) v(en) v(por_n) v(vcm) v(xdut.g1)

* designed current, supply steady and en high
alterparam steady = 1
alterparam enh = 1
reset
op
let ib_tia_i = i(vprobe1)
let ib_tia_q = i(vprobe2)
let ib_dac_i = i(vprobe3)
let ib_dac_q = i(vprobe4)
let g1 = v(xdut.g1)
print ib_tia_i ib_tia_q ib_dac_i ib_dac_q g1 > designed.txt
destroy all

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
let idd = i(vprobe_vdd)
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
