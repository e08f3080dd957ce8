* vcm_loop: vcm buffer loop gain of the bias cell, hold high and low
* ------------------------------------------------------------------
* vcm_loop.spice   vcm buffer loop gain with its real loads
* ------------------------------------------------------------------
* The loop closes inside the cell, where vcm reaches the gate of the
* feedback input MIB, so no pin carries all of it. An injection at the
* vcm pin would give the ratio of the closed-loop output impedance to
* the load, not this loop. The deck opens it at the MIB gate instead.
* A copy of MIB on the same inner nets, with its gate on a node of its
* own, takes over from the cell's MIB, which alter scales to nothing.
* The copy is given the cell device's mismatch draw, and the post
* script holds geometry and operating point of the two to each other.
* A series source from vcm drives the copy's gate. The gate draws only
* its capacitive current, so the voltage ratio across the source is the
* loop gain. Adding Middlebrook's current injection moved the fast_hot
* margin by 0.05 deg.

* ------------------------------------------------------------------
* Supply, enable and ties
* ------------------------------------------------------------------
vsupply vdd 0 {vdd}
venable en_src 0 {vdd}
xenable en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1

* ------------------------------------------------------------------
* Hold high: TIA input capacitors on vcm
* ------------------------------------------------------------------
xdut_hold en tia_i_hold tia_q_hold dac_i_hold dac_q_hold vcm_hold por_n_hold vdd 0 bias

xtia_i_hold inp_i_hold inn_i_hold outp_i_hold outn_i_hold vcm_hold tia_i_hold en high vdd 0 tia
xdac_i_hold inp_i_hold inn_i_hold low low low low low low low en dac_i_hold vdd 0 trim_dac
cload_ip_hold outp_i_hold 0 1p
cload_in_hold outn_i_hold 0 1p

xtia_q_hold inp_q_hold inn_q_hold outp_q_hold outn_q_hold vcm_hold tia_q_hold en high vdd 0 tia
xdac_q_hold inp_q_hold inn_q_hold low low low low low low low en dac_q_hold vdd 0 trim_dac
cload_qp_hold outp_q_hold 0 1p
cload_qn_hold outn_q_hold 0 1p

vsource_hold source_hold 0 0
rsource_hold source_hold rf_in_hold 50
xcac1_hold rf_in_hold rf_hold sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcac2_hold rf_in_hold rf_hold sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcac3_hold rf_in_hold rf_hold sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcac4_hold rf_in_hold rf_hold sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrbias_hold rf_hold vcm_hold 0 sky130_fd_pr__res_high_po w=0.35 l=19.2

* ------------------------------------------------------------------
* Hold low: the same cell and loads, input capacitors off vcm
* ------------------------------------------------------------------
xdut_free en tia_i_free tia_q_free dac_i_free dac_q_free vcm_free por_n_free vdd 0 bias

xtia_i_free inp_i_free inn_i_free outp_i_free outn_i_free vcm_free tia_i_free en low vdd 0 tia
xdac_i_free inp_i_free inn_i_free low low low low low low low en dac_i_free vdd 0 trim_dac
cload_ip_free outp_i_free 0 1p
cload_in_free outn_i_free 0 1p

xtia_q_free inp_q_free inn_q_free outp_q_free outn_q_free vcm_free tia_q_free en low vdd 0 tia
xdac_q_free inp_q_free inn_q_free low low low low low low low en dac_q_free vdd 0 trim_dac
cload_qp_free outp_q_free 0 1p
cload_qn_free outn_q_free 0 1p

vsource_free source_free 0 0
rsource_free source_free rf_in_free 50
xcac1_free rf_in_free rf_free sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcac2_free rf_in_free rf_free sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcac3_free rf_in_free rf_free sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcac4_free rf_in_free rf_free sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrbias_free rf_free vcm_free 0 sky130_fd_pr__res_high_po w=0.35 l=19.2

* ------------------------------------------------------------------
* Loop opening at the MIB gate
* ------------------------------------------------------------------
* The copies repeat XMIB of the cell, geometry and junction formulas
* included. The control part turns them off for the closed-loop
* operating point and then hands them the loop.
xmib_hold xdut_hold.nb feedback_hold xdut_hold.sb vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
vinject_hold feedback_hold vcm_hold dc 0 ac 1

xmib_free xdut_free.nb feedback_free xdut_free.sb vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
vinject_free feedback_free vcm_free dc 0 ac 1

.control
set wr_vecnames
set wr_singlescale
save v(vcm_hold) v(feedback_hold) v(xdut_hold.fg) v(vcm_free) v(feedback_free) v(xdut_free.fg)

* cell devices and copies, read before any analysis
let cell_w_hold      = @m.xdut_hold.xmib.msky130_fd_pr__pfet_01v8_lvt[w]
let cell_l_hold      = @m.xdut_hold.xmib.msky130_fd_pr__pfet_01v8_lvt[l]
let cell_nf_hold     = @m.xdut_hold.xmib.msky130_fd_pr__pfet_01v8_lvt[nf]
let cell_delvto_hold = @m.xdut_hold.xmib.msky130_fd_pr__pfet_01v8_lvt[delvto]
let copy_w_hold      = @m.xmib_hold.msky130_fd_pr__pfet_01v8_lvt[w]
let copy_l_hold      = @m.xmib_hold.msky130_fd_pr__pfet_01v8_lvt[l]
let copy_nf_hold     = @m.xmib_hold.msky130_fd_pr__pfet_01v8_lvt[nf]
let cell_w_free      = @m.xdut_free.xmib.msky130_fd_pr__pfet_01v8_lvt[w]
let cell_l_free      = @m.xdut_free.xmib.msky130_fd_pr__pfet_01v8_lvt[l]
let cell_nf_free     = @m.xdut_free.xmib.msky130_fd_pr__pfet_01v8_lvt[nf]
let cell_delvto_free = @m.xdut_free.xmib.msky130_fd_pr__pfet_01v8_lvt[delvto]
let copy_w_free      = @m.xmib_free.msky130_fd_pr__pfet_01v8_lvt[w]
let copy_l_free      = @m.xmib_free.msky130_fd_pr__pfet_01v8_lvt[l]
let copy_nf_free     = @m.xmib_free.msky130_fd_pr__pfet_01v8_lvt[nf]
echo "cell_w_hold $&cell_w_hold" > vcm_loop_op.txt
echo "cell_l_hold $&cell_l_hold" >> vcm_loop_op.txt
echo "cell_nf_hold $&cell_nf_hold" >> vcm_loop_op.txt
echo "copy_w_hold $&copy_w_hold" >> vcm_loop_op.txt
echo "copy_l_hold $&copy_l_hold" >> vcm_loop_op.txt
echo "copy_nf_hold $&copy_nf_hold" >> vcm_loop_op.txt
echo "cell_w_free $&cell_w_free" >> vcm_loop_op.txt
echo "cell_l_free $&cell_l_free" >> vcm_loop_op.txt
echo "cell_nf_free $&cell_nf_free" >> vcm_loop_op.txt
echo "copy_w_free $&copy_w_free" >> vcm_loop_op.txt
echo "copy_l_free $&copy_l_free" >> vcm_loop_op.txt
echo "copy_nf_free $&copy_nf_free" >> vcm_loop_op.txt

* closed through the cell's own MIB
alter @m.xmib_hold.msky130_fd_pr__pfet_01v8_lvt[m] = 1e-9
alter @m.xmib_free.msky130_fd_pr__pfet_01v8_lvt[m] = 1e-9
op
let closed_vcm_hold = v(vcm_hold)
let closed_fg_hold  = v(xdut_hold.fg)
let closed_vcm_free = v(vcm_free)
let closed_fg_free  = v(xdut_free.fg)
echo "closed_vcm_hold $&closed_vcm_hold" >> vcm_loop_op.txt
echo "closed_fg_hold $&closed_fg_hold" >> vcm_loop_op.txt
echo "closed_vcm_free $&closed_vcm_free" >> vcm_loop_op.txt
echo "closed_fg_free $&closed_fg_free" >> vcm_loop_op.txt

* handed to the copies
alter @m.xdut_hold.xmib.msky130_fd_pr__pfet_01v8_lvt[m] = 1e-9
alter @m.xdut_free.xmib.msky130_fd_pr__pfet_01v8_lvt[m] = 1e-9
alter @m.xmib_hold.msky130_fd_pr__pfet_01v8_lvt[m] = 1
alter @m.xmib_free.msky130_fd_pr__pfet_01v8_lvt[m] = 1
alter @m.xmib_hold.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&const.cell_delvto_hold
alter @m.xmib_free.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&const.cell_delvto_free
op
let opened_vcm_hold = v(vcm_hold)
let opened_fg_hold  = v(xdut_hold.fg)
let opened_vcm_free = v(vcm_free)
let opened_fg_free  = v(xdut_free.fg)
echo "opened_vcm_hold $&opened_vcm_hold" >> vcm_loop_op.txt
echo "opened_fg_hold $&opened_fg_hold" >> vcm_loop_op.txt
echo "opened_vcm_free $&opened_vcm_free" >> vcm_loop_op.txt
echo "opened_fg_free $&opened_fg_free" >> vcm_loop_op.txt

* loop gain, negative feedback positive at low frequency
ac dec 40 1k 1g
let loop_hold = -v(vcm_hold) / v(feedback_hold)
let loop_free = -v(vcm_free) / v(feedback_free)
wrdata vcm_loop_ac.txt loop_hold loop_free
.endc
.end
