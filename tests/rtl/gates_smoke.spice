gates_smoke: synthesised sequencer wakes on time on kit transistors
* ------------------------------------------------------------------
* gates_smoke.spice   synthesised sequencer wakes on time
* ------------------------------------------------------------------
* Same stimulus as cosim_smoke.spice, typical models. Each output drives
* a buf_2, as in the top level.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/logic/sequencer_gates.spice
.param vdd=1.8

* KLU in place of Sparse cut the CPU time from 111 to 86 s with the same
* 3892 time points and every measure unchanged (scratch copies of this
* deck as tclsh tests/rtl/run.tcl gates_smoke writes it, commit 7d8686c)
.options klu

* supplies and stimulus
vvdd  vdd   0 {vdd}
vclk  clk   0 pulse(0 {vdd} 0 100p 100p 31.15n 62.5n)
vpd   pd    0 pwl(0 {vdd} 292.4n {vdd} 292.5n 0)
vpor  por_n 0 pwl(0 0 50n 0 60n {vdd})
* The comparator pins give the decisions 1 0 1 0 1 0 on I and 0 0 1 0 1 0
* on Q, sampled at edges 20 to 30, which search to codes 101010 and 010101.
* The code is read 25 ns after each odd edge, once per trial, and at the end.
vcmpi cmp_i 0 pwl(0 {vdd} 1577.4n {vdd} 1577.5n 0 1702.4n 0 1702.5n {vdd} 1827.4n {vdd} 1827.5n 0
+ 1952.4n 0 1952.5n {vdd} 2077.4n {vdd} 2077.5n 0)
vcmpq cmp_q 0 pwl(0 0 1702.4n 0 1702.5n {vdd} 1827.4n {vdd} 1827.5n 0
+ 1952.4n 0 1952.5n {vdd} 2077.4n {vdd} 2077.5n 0)

xdut clk pd por_n cmp_i cmp_q bias_en hold lo_en dac_en cmp_clk
+ ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0 ready vdd 0 sequencer

* output loads
xload0  bias_en 0 0 vdd vdd load0  sky130_fd_sc_hd__buf_2
xload1  hold    0 0 vdd vdd load1  sky130_fd_sc_hd__buf_2
xload2  lo_en   0 0 vdd vdd load2  sky130_fd_sc_hd__buf_2
xload3  dac_en  0 0 vdd vdd load3  sky130_fd_sc_hd__buf_2
xload4  cmp_clk 0 0 vdd vdd load4  sky130_fd_sc_hd__buf_2
xload5  ti5     0 0 vdd vdd load5  sky130_fd_sc_hd__buf_2
xload6  ti4     0 0 vdd vdd load6  sky130_fd_sc_hd__buf_2
xload7  ti3     0 0 vdd vdd load7  sky130_fd_sc_hd__buf_2
xload8  ti2     0 0 vdd vdd load8  sky130_fd_sc_hd__buf_2
xload9  ti1     0 0 vdd vdd load9  sky130_fd_sc_hd__buf_2
xload10 ti0     0 0 vdd vdd load10 sky130_fd_sc_hd__buf_2
xload11 tq5     0 0 vdd vdd load11 sky130_fd_sc_hd__buf_2
xload12 tq4     0 0 vdd vdd load12 sky130_fd_sc_hd__buf_2
xload13 tq3     0 0 vdd vdd load13 sky130_fd_sc_hd__buf_2
xload14 tq2     0 0 vdd vdd load14 sky130_fd_sc_hd__buf_2
xload15 tq1     0 0 vdd vdd load15 sky130_fd_sc_hd__buf_2
xload16 tq0     0 0 vdd vdd load16 sky130_fd_sc_hd__buf_2
xload17 ready   0 0 vdd vdd load17 sky130_fd_sc_hd__buf_2

.control
save bias_en hold cmp_clk dac_en lo_en ready ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0
tran 1n 2.6u
meas tran bias_on   when v(bias_en)=0.9 rise=1
meas tran hold_on   when v(hold)=0.9 rise=1
meas tran hold_off  when v(hold)=0.9 fall=1
meas tran cmp_first when v(cmp_clk)=0.9 rise=1
meas tran cmp_last  when v(cmp_clk)=0.9 rise=6
meas tran dac_on    when v(dac_en)=0.9 rise=1
meas tran lo_on     when v(lo_en)=0.9 rise=1
meas tran ready_on  when v(ready)=0.9 rise=1
foreach bit ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0
  meas tran trial1_$bit find v($bit) at=1587.5n
  meas tran trial2_$bit find v($bit) at=1712.5n
  meas tran trial3_$bit find v($bit) at=1837.5n
  meas tran trial4_$bit find v($bit) at=1962.5n
  meas tran trial5_$bit find v($bit) at=2087.5n
  meas tran final_$bit  find v($bit) at=2.55u
end
quit
.endc

.end
