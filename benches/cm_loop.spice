* cm_loop: TIA common-mode loop with the Rf and Cf paths, kick and wake-up
* ------------------------------------------------------------------
* cm_loop.spice   TIA common-mode loop gain, kick and wake-up
* ------------------------------------------------------------------
* The common mode has two loops that share stage 2: the sense loop
* (sense resistors, OTA, stage-1 sinks) and the positive one through
* Rf and Cf, the inputs and the pair. Each is opened where its own
* signal passes a gate: the sense loop at the OTA input, the Rf loop at
* the TIA inputs. The post script combines the two into the loop gain
* seen at the shared stage, with both paths inside it.
.param rrun=360 ikick=1m t_kick=300n t_wake=10n t_release=1010n

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
vsupply vdd 0 {vdd}
vref    ref 0 0.7
ven     en  0 {vdd}
vlow    low 0 0

* ------------------------------------------------------------------
* Parked and running loops
* ------------------------------------------------------------------
rvcm_p ref vcm_p 200
ibias_p vdd ibias_p 10u
xpark inp_p inn_p outp_p outn_p vcm_p ibias_p en low vdd 0 tia
cload_pp outp_p 0 1.02p
cload_pn outn_p 0 1.02p

rvcm_r ref vcm_r 200
ibias_r vdd ibias_r 10u
xrun inp_r inn_r outp_r outn_r vcm_r ibias_r en low vdd 0 tia
cload_rp outp_r 0 1.02p
cload_rn outn_r 0 1.02p
rrf_p inp_r ref {rrun}
rrf_n inn_r ref {rrun}

* common-mode charge kick into both inputs, 1 mA for 1 ns
vkick kick 0 pwl(0 0 {t_kick} 0 {t_kick + 0.1n} 1 {t_kick + 1n} 1 {t_kick + 1.1n} 0)
gkick_pp 0 inp_p kick 0 {ikick}
gkick_pn 0 inn_p kick 0 {ikick}
gkick_rp 0 inp_r kick 0 {ikick}
gkick_rn 0 inn_r kick 0 {ikick}

* ------------------------------------------------------------------
* Wake-up from power-down, inputs at 0 V and at vdd
* ------------------------------------------------------------------
vwake wake 0 pwl(0 0 {t_wake} 0 {t_wake + 1n} {vdd})
vhold hold 0 pwl(0 0 {t_wake} 0 {t_wake + 1n} {vdd} {t_release} {vdd} {t_release + 1n} 0)

rvcm_z ref vcm_z 200
ibias_z vdd ibias_z 10u
xzero inp_z inn_z outp_z outn_z vcm_z ibias_z wake hold vdd 0 tia
cload_zp outp_z 0 1.02p
cload_zn outn_z 0 1.02p

rvcm_v ref vcm_v 200
ibias_v vdd ibias_v 10u
xhigh inp_v inn_v outp_v outn_v vcm_v ibias_v wake hold vdd 0 tia
cload_vp outp_v 0 1.02p
cload_vn outn_v 0 1.02p

.ic v(inp_z)=0 v(inn_z)=0 v(inp_v)={vdd} v(inn_v)={vdd}

* ------------------------------------------------------------------
* Loop opening, common-mode drive through 1 F
* ------------------------------------------------------------------
vdrive drive 0 dc 0 ac 1
csense_p drive xpark.sense 1e-20
csense_r drive xrun.sense 1e-20
cin_pp drive inp_p 1e-20
cin_pn drive inn_p 1e-20
cin_rp drive inp_r 1e-20
cin_rn drive inn_r 1e-20
cout_pp drive outp_p 1e-20
cout_pn drive outn_p 1e-20
cout_rp drive outp_r 1e-20
cout_rn drive outn_r 1e-20

.control
set wr_vecnames
set wr_singlescale

* OTA input driven, outputs read
alter csense_p 1
alter csense_r 1
ac dec 40 1k 10g
let sense_forward_parked = (v(outp_p) + v(outn_p)) / 2 / v(xpark.sense)
let sense_forward_running = (v(outp_r) + v(outn_r)) / 2 / v(xrun.sense)

* TIA inputs driven, outputs read
alter csense_p 1e-20
alter csense_r 1e-20
alter cin_pp 1
alter cin_pn 1
alter cin_rp 1
alter cin_rn 1
ac dec 40 1k 10g
let input_forward_parked = (v(outp_p) + v(outn_p)) / (v(inp_p) + v(inn_p))
let input_forward_running = (v(outp_r) + v(outn_r)) / (v(inp_r) + v(inn_r))

* outputs driven, OTA input and TIA inputs read
alter cin_pp 1e-20
alter cin_pn 1e-20
alter cin_rp 1e-20
alter cin_rn 1e-20
alter cout_pp 1
alter cout_pn 1
alter cout_rp 1
alter cout_rn 1
ac dec 40 1k 10g
let sense_return_parked = v(xpark.sense) / ((v(outp_p) + v(outn_p)) / 2)
let sense_return_running = v(xrun.sense) / ((v(outp_r) + v(outn_r)) / 2)
let input_return_parked = (v(inp_p) + v(inn_p)) / (v(outp_p) + v(outn_p))
let input_return_running = (v(inp_r) + v(inn_r)) / (v(outp_r) + v(outn_r))
let sense_forward_parked = ac1.sense_forward_parked
let sense_forward_running = ac1.sense_forward_running
let input_forward_parked = ac2.input_forward_parked
let input_forward_running = ac2.input_forward_running
wrdata cm_loop_ac.txt sense_forward_parked sense_return_parked input_forward_parked input_return_parked sense_forward_running sense_return_running input_forward_running input_return_running

* kick and wake-up, loops closed
alter cout_pp 1e-20
alter cout_pn 1e-20
alter cout_rp 1e-20
alter cout_rn 1e-20
tran 0.2n 1.6u
let output_parked = (v(outp_p) + v(outn_p)) / 2
let input_parked = (v(inp_p) + v(inn_p)) / 2
let output_running = (v(outp_r) + v(outn_r)) / 2
let input_running = (v(inp_r) + v(inn_r)) / 2
let kick_level = v(kick)
let hold_level = v(hold)
let supply = v(vdd)
let outp_zero = v(outp_z)
let outn_zero = v(outn_z)
let outp_high = v(outp_v)
let outn_high = v(outn_v)
let input_zero = (v(inp_z) + v(inn_z)) / 2
let input_high = (v(inp_v) + v(inn_v)) / 2
wrdata cm_loop_tran.txt kick_level hold_level supply output_parked input_parked output_running input_running outp_zero outn_zero input_zero outp_high outn_high input_high
.endc
.end
