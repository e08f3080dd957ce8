awake_smoke: tied-awake sequencer view holds its levels on kit cells
* ------------------------------------------------------------------
* awake_smoke.spice   tied-awake sequencer view holds its levels
* ------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/common/sequencer_awake.spice
.param vdd=1.8

vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p 31.15n 62.5n)
vpd  pd  0 0

xdut clk pd vdd 0 0 bias_en hold lo_en dac_en cmp_clk
+ ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0 ready vdd 0 sequencer

.control
tran 1n 100n
meas tran level_bias_en find v(bias_en) at=90n
meas tran level_hold    find v(hold) at=90n
meas tran level_lo_en   find v(lo_en) at=90n
meas tran level_dac_en  find v(dac_en) at=90n
meas tran level_cmp_clk find v(cmp_clk) at=90n
meas tran level_ti5     find v(ti5) at=90n
meas tran level_ti4     find v(ti4) at=90n
meas tran level_ti3     find v(ti3) at=90n
meas tran level_ti2     find v(ti2) at=90n
meas tran level_ti1     find v(ti1) at=90n
meas tran level_ti0     find v(ti0) at=90n
meas tran level_tq5     find v(tq5) at=90n
meas tran level_tq4     find v(tq4) at=90n
meas tran level_tq3     find v(tq3) at=90n
meas tran level_tq2     find v(tq2) at=90n
meas tran level_tq1     find v(tq1) at=90n
meas tran level_tq0     find v(tq0) at=90n
meas tran level_ready   find v(ready) at=90n
quit
.endc

.end
