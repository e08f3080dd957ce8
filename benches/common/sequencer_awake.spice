* ------------------------------------------------------------------
* sequencer_awake.spice   sequencer tied awake with code zero
* ------------------------------------------------------------------
* bias on, LO released, DAC off and every code bit low. The inputs are
* left open inside.

.subckt sequencer clk pd por_n cmp_i cmp_q bias_en hold lo_en dac_en cmp_clk
+ ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0 ready vdd vss

* ties                     HI       LO
xtie_bias  vss vss vdd vdd bias_en  hold     sky130_fd_sc_hd__conb_1
xtie_lo    vss vss vdd vdd lo_en    dac_en   sky130_fd_sc_hd__conb_1
xtie_ready vss vss vdd vdd ready    cmp_clk  sky130_fd_sc_hd__conb_1
xtie_ti5   vss vss vdd vdd open_ti5 ti5      sky130_fd_sc_hd__conb_1
xtie_ti4   vss vss vdd vdd open_ti4 ti4      sky130_fd_sc_hd__conb_1
xtie_ti3   vss vss vdd vdd open_ti3 ti3      sky130_fd_sc_hd__conb_1
xtie_ti2   vss vss vdd vdd open_ti2 ti2      sky130_fd_sc_hd__conb_1
xtie_ti1   vss vss vdd vdd open_ti1 ti1      sky130_fd_sc_hd__conb_1
xtie_ti0   vss vss vdd vdd open_ti0 ti0      sky130_fd_sc_hd__conb_1
xtie_tq5   vss vss vdd vdd open_tq5 tq5      sky130_fd_sc_hd__conb_1
xtie_tq4   vss vss vdd vdd open_tq4 tq4      sky130_fd_sc_hd__conb_1
xtie_tq3   vss vss vdd vdd open_tq3 tq3      sky130_fd_sc_hd__conb_1
xtie_tq2   vss vss vdd vdd open_tq2 tq2      sky130_fd_sc_hd__conb_1
xtie_tq1   vss vss vdd vdd open_tq1 tq1      sky130_fd_sc_hd__conb_1
xtie_tq0   vss vss vdd vdd open_tq0 tq0      sky130_fd_sc_hd__conb_1

.ends sequencer
