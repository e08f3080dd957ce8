* ------------------------------------------------------------------
* sequencer_cosim.spice   sequencer RTL in Icarus through d_cosim
* ------------------------------------------------------------------
* build/logic/sequencer.vvp is compiled by make logic and found through
* $ROOT, which sign-off replaces with the project root.

.subckt sequencer clk pd por_n cmp_i cmp_q bias_en hold lo_en dac_en cmp_clk
+ ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0 ready vdd vss

* inputs
ain [%vd(clk vss) %vd(pd vss) %vd(por_n vss) %vd(cmp_i vss) %vd(cmp_q vss)]
+ [d_clk d_pd d_por_n d_cmp_i d_cmp_q] sequencer_in

* RTL
artl [d_clk d_pd d_por_n d_cmp_i d_cmp_q]
+ [d_bias_en d_hold d_lo_en d_dac_en d_cmp_clk d_ti5 d_ti4 d_ti3 d_ti2 d_ti1 d_ti0
+ d_tq5 d_tq4 d_tq3 d_tq2 d_tq1 d_tq0 d_ready] sequencer_rtl

* outputs
aout [d_bias_en d_hold d_lo_en d_dac_en d_cmp_clk d_ti5 d_ti4 d_ti3 d_ti2 d_ti1 d_ti0
+ d_tq5 d_tq4 d_tq3 d_tq2 d_tq1 d_tq0 d_ready]
+ [%vd(bias_en vss) %vd(hold vss) %vd(lo_en vss) %vd(dac_en vss) %vd(cmp_clk vss)
+ %vd(ti5 vss) %vd(ti4 vss) %vd(ti3 vss) %vd(ti2 vss) %vd(ti1 vss) %vd(ti0 vss)
+ %vd(tq5 vss) %vd(tq4 vss) %vd(tq3 vss) %vd(tq2 vss) %vd(tq1 vss) %vd(tq0 vss)
+ %vd(ready vss)] sequencer_out

* Both thresholds sit at mid-supply. A band between them would hand Icarus
* an unknown clock, and 0 to x to 1 is two rising edges in Verilog.
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer.vvp"] delay=300p
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends sequencer
