* tia_loop: TIA differential loop gain, LO parked and running, and step response
* ------------------------------------------------------------------
* tia_loop.spice   TIA differential loop gain and step response
* ------------------------------------------------------------------
* The loop is opened at the inputs. One run drives both inputs through
* 1 F and reads the outputs, the other drives both outputs and reads
* the inputs, so the operating point stays that of the closed loop. The
* product of the two is the loop gain with the feedback network's
* loading on each side; it reads a few degrees below a series break at
* the input pair, so the margin it gives is on the safe side.
.param rrun=360 istep=20u t_step=200n

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
vsupply vdd 0 {vdd}
vref    ref 0 0.7
ven     en  0 {vdd}
vhold   hold 0 0

* ------------------------------------------------------------------
* Parked: the inputs see only their own capacitors
* ------------------------------------------------------------------
rvcm_p ref vcm_p 200
ibias_p vdd ibias_p 10u
xpark inp_p inn_p outp_p outn_p vcm_p ibias_p en hold vdd 0 tia
cload_pp outp_p 0 1.02p
cload_pn outn_p 0 1.02p

* ------------------------------------------------------------------
* Running: 4(Rs + Ron) from each input to the rf node at 0.7 V
* ------------------------------------------------------------------
rvcm_r ref vcm_r 200
ibias_r vdd ibias_r 10u
xrun inp_r inn_r outp_r outn_r vcm_r ibias_r en hold vdd 0 tia
cload_rp outp_r 0 1.02p
cload_rn outn_r 0 1.02p
rrf_p inp_r ref {rrun}
rrf_n inn_r ref {rrun}

* differential current step into the running inputs
vstep step 0 pwl(0 0 {t_step} 0 {t_step + 1n} 1)
gstep_p 0 inp_r step 0 {istep}
gstep_n inn_r 0 step 0 {istep}

* ------------------------------------------------------------------
* Loop opening
* ------------------------------------------------------------------
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac 0.5 180
cin_pp drive_p inp_p 1e-20
cin_pn drive_n inn_p 1e-20
cin_rp drive_p inp_r 1e-20
cin_rn drive_n inn_r 1e-20
cout_pp drive_p outp_p 1e-20
cout_pn drive_n outn_p 1e-20
cout_rp drive_p outp_r 1e-20
cout_rn drive_n outn_r 1e-20

.control
set wr_vecnames
set wr_singlescale

* inputs driven, outputs read
alter cin_pp 1
alter cin_pn 1
alter cin_rp 1
alter cin_rn 1
ac dec 40 1k 10g
let forward_parked = (v(outp_p) - v(outn_p)) / (v(inp_p) - v(inn_p))
let forward_running = (v(outp_r) - v(outn_r)) / (v(inp_r) - v(inn_r))

* outputs driven, inputs read
alter cin_pp 1e-20
alter cin_pn 1e-20
alter cin_rp 1e-20
alter cin_rn 1e-20
alter cout_pp 1
alter cout_pn 1
alter cout_rp 1
alter cout_rn 1
ac dec 40 1k 10g
let return_parked = (v(inp_p) - v(inn_p)) / (v(outp_p) - v(outn_p))
let return_running = (v(inp_r) - v(inn_r)) / (v(outp_r) - v(outn_r))
let forward_parked = ac1.forward_parked
let forward_running = ac1.forward_running
wrdata tia_loop_ac.txt forward_parked return_parked forward_running return_running

* closed loop, step into the running inputs
alter cout_pp 1e-20
alter cout_pn 1e-20
alter cout_rp 1e-20
alter cout_rn 1e-20
tran 0.1n 700n
let step = v(step)
let differential = v(outp_r) - v(outn_r)
let common = (v(outp_r) + v(outn_r)) / 2
wrdata tia_loop_step.txt step differential common
.endc
.end
