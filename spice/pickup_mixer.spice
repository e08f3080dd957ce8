* ------------------------------------------------------------------
* pickup_mixer.spice   quadrature down-converter top level
* ------------------------------------------------------------------
* Kit cell ports: inv_1 A VGND VNB VPB VPWR Y, buf_2 A VGND VNB VPB VPWR X,
* and2_1 A B VGND VNB VPB VPWR X.

.subckt pickup_mixer vdd vss rf_in lo_0 lo_90 lo_180 lo_270 clk pd
+ if_ip if_in if_qp if_qn ready

* ------------------------------------------------------------------
* Power-down and clock gate
* ------------------------------------------------------------------
xpd_buf   pd       vss vss vdd vdd pd_b    sky130_fd_sc_hd__buf_2
xpd_inv   pd       vss vss vdd vdd pd_n    sky130_fd_sc_hd__inv_1
xclk_gate clk pd_n vss vss vdd vdd clk_g   sky130_fd_sc_hd__and2_1

* ------------------------------------------------------------------
* Sequencer and its interface cells
* ------------------------------------------------------------------
xseq clk_g pd_b por_n cmp_i cmp_q
+ s_bias_en s_hold s_lo_en s_dac_en s_cmp_clk
+ s_ti5 s_ti4 s_ti3 s_ti2 s_ti1 s_ti0 s_tq5 s_tq4 s_tq3 s_tq2 s_tq1 s_tq0
+ s_ready vdd vss sequencer

xpor_buf  por_a    vss vss vdd vdd por_n   sky130_fd_sc_hd__buf_2
xcmpi_buf cmp_i_a  vss vss vdd vdd cmp_i   sky130_fd_sc_hd__buf_2
xcmpq_buf cmp_q_a  vss vss vdd vdd cmp_q   sky130_fd_sc_hd__buf_2

xb_bias   s_bias_en vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xb_hold   s_hold    vss vss vdd vdd hold    sky130_fd_sc_hd__buf_2
xb_lo     s_lo_en   vss vss vdd vdd lo_en   sky130_fd_sc_hd__buf_2
xb_dac    s_dac_en  vss vss vdd vdd dac_en  sky130_fd_sc_hd__buf_2
xb_cclk   s_cmp_clk vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xb_ti5    s_ti5     vss vss vdd vdd ti5     sky130_fd_sc_hd__buf_2
xb_ti4    s_ti4     vss vss vdd vdd ti4     sky130_fd_sc_hd__buf_2
xb_ti3    s_ti3     vss vss vdd vdd ti3     sky130_fd_sc_hd__buf_2
xb_ti2    s_ti2     vss vss vdd vdd ti2     sky130_fd_sc_hd__buf_2
xb_ti1    s_ti1     vss vss vdd vdd ti1     sky130_fd_sc_hd__buf_2
xb_ti0    s_ti0     vss vss vdd vdd ti0     sky130_fd_sc_hd__buf_2
xb_tq5    s_tq5     vss vss vdd vdd tq5     sky130_fd_sc_hd__buf_2
xb_tq4    s_tq4     vss vss vdd vdd tq4     sky130_fd_sc_hd__buf_2
xb_tq3    s_tq3     vss vss vdd vdd tq3     sky130_fd_sc_hd__buf_2
xb_tq2    s_tq2     vss vss vdd vdd tq2     sky130_fd_sc_hd__buf_2
xb_tq1    s_tq1     vss vss vdd vdd tq1     sky130_fd_sc_hd__buf_2
xb_tq0    s_tq0     vss vss vdd vdd tq0     sky130_fd_sc_hd__buf_2
xb_ready  s_ready   vss vss vdd vdd ready   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------
* Bias, vcm and power-on reset
* ------------------------------------------------------------------
xbias bias_en ib_tia_i ib_tia_q ib_dac_i ib_dac_q vcm por_a vdd vss bias

* ------------------------------------------------------------------
* RF input
* ------------------------------------------------------------------
* Four 5 pF plates make the 20 pF coupling cap, 18 ohm at 434 MHz.
xcac1 rf_in rf sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcac2 rf_in rf sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcac3 rf_in rf sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcac4 rf_in rf sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* rf has no DC path while parked, so it is held at vcm through 20 kohm.
xrbias rf vcm vss sky130_fd_pr__res_high_po w=0.35 l=19.2

* ------------------------------------------------------------------
* LO path and switching core
* ------------------------------------------------------------------
* The LO chains and the final LO drivers run from vlo, which lo_rail
* switches off in power-down: their wide PMOS would otherwise leak about
* 18 uA at ff, 1.89 V, 105 C (op of the power-down state, per-block supplies).
xlorail bias_en vlo vdd vss lo_rail
* The chains are enabled with the park's release, so the LO at the pins
* does not switch them through the trim. Enabled by bias_en, their
* toggling took 94% of the simulation time of a parked 1 us stretch.
xlo0   lo_0   lo_en   lo0   vlo vss lo_chain
xlo90  lo_90  lo_en   lo90  vlo vss lo_chain
xlo180 lo_180 lo_en   lo180 vlo vss lo_chain
xlo270 lo_270 lo_en   lo270 vlo vss lo_chain

xcore rf lo0 lo90 lo180 lo270 lo_en ip in qp qn vlo vss mixer_core

* ------------------------------------------------------------------
* I channel
* ------------------------------------------------------------------
xtia_i  ip in if_ip if_in vcm ib_tia_i bias_en hold vdd vss tia
xdac_i  ip in ti5 ti4 ti3 ti2 ti1 ti0 dac_en bias_en ib_dac_i vdd vss trim_dac
xcmp_i  if_ip if_in cmp_clk cmp_i_a vdd vss comparator

* ------------------------------------------------------------------
* Q channel
* ------------------------------------------------------------------
xtia_q  qp qn if_qp if_qn vcm ib_tia_q bias_en hold vdd vss tia
xdac_q  qp qn tq5 tq4 tq3 tq2 tq1 tq0 dac_en bias_en ib_dac_q vdd vss trim_dac
xcmp_q  if_qp if_qn cmp_clk cmp_q_a vdd vss comparator

.ends pickup_mixer
