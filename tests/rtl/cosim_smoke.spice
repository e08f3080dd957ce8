cosim_smoke: sequencer cosim view wakes on time
* ------------------------------------------------------------------
* cosim_smoke.spice   sequencer cosim view wakes on time
* ------------------------------------------------------------------
* pd falls while clk is low, 20 ns before the rising edge at 312.5 ns
* that is edge 1 of the wake-up, so edge N is at 250 ns + N x 62.5 ns.

.param vdd=1.8
.include $ROOT/spice/sequencer_cosim.spice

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

.control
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
