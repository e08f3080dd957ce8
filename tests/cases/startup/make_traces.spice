* make_traces: generates the startup test records with known answers
* ------------------------------------------------------------------
* make_traces.spice   known-answer records for meas/startup.tcl
* ------------------------------------------------------------------
* Run with "ngspice -b make_traces.spice" in this folder. The supply is
* steady at 1.8 V and en rises at 1 us, except in the ramp records.
* Known answers:
*   settle_800.txt  every output rises to 9.8 uA at 1.8 us and to 10 uA
*                   at 1.9 us: settles in 800 ns; vcm ramps from 0 at
*                   1 us to 0.7 V at 1.2 us: within 1% after 198 ns
*   slow_1500.txt   80% at 1.1 us, 98% only at 2.5 us: 1500 ns
*   order_a.txt     ib_dac_i as slow_1500, the others as settle_800:
*                   worst ib_dac_i at 1500 ns
*   order_b.txt     ib_tia_i as slow_1500, the others as settle_800:
*                   worst ib_tia_i at 1500 ns
*   flat.txt        1 pA throughout, which must fail
*   ramp.txt        supply ramp to 1.8 V over 10 us with en following
*                   it, por_n released at 1.3 V, currents within 2%
*                   from 10.3 us: 300 ns from the end of the ramp,
*                   threshold 1.3 V
*   stuck.txt       as ramp.txt with por_n never released, which must
*                   fail
*   low_800.txt     as settle_800.txt scaled to 7.4 uA (7.252 uA at
*                   1.8 us): settles in 800 ns against 7.4 uA designed
*   mixed_800.txt   ib_dac_i as low_800, the others as settle_800
* Designed currents, printed as the bench prints its operating point:
*   designed_10.txt     10 uA on every output
*   designed_7u4.txt    7.4 uA on every output
*   designed_mixed.txt  7.4 uA on ib_dac_i, 10 uA on the others
*   designed_off.txt    1 pA on every output, the off state
vsteady steady 0 1.8
venable enable 0 pwl(0 0 0.99995u 0 1.00005u 1.8)
vfast fast 0 pwl(0 0 1u 0 1.8u 9.8u 1.9u 10u 4u 10u)
vslow slow 0 pwl(0 0 1u 0 1.1u 8u 2.5u 9.8u 2.6u 10u 4u 10u)
vflat flat 0 1e-12
vlow low 0 pwl(0 0 1u 0 1.8u 7.252u 1.9u 7.4u 4u 7.4u)
vcm cm 0 pwl(0 0 1u 0 1.2u 0.7)
vramp ramp 0 pwl(0 0 10u 1.8 14u 1.8)
vpor por 0 pwl(0 0 7.22222u 0 7.22322u 1.30018 10u 1.8 14u 1.8)
vrise rise 0 pwl(0 0 10u 9.5u 10.3u 9.8u 10.4u 10u 14u 10u)
rsteady steady 0 1k
renable enable 0 1k
rfast fast 0 1k
rslow slow 0 1k
rflat flat 0 1k
rlow low 0 1k
rcm cm 0 1k
rramp ramp 0 1k
rpor por 0 1k
rrise rise 0 1k

.control
set wr_vecnames
set wr_singlescale
tran 25n 4u
let v(vdd) = v(steady)
let v(en) = v(enable)
let v(por_n) = v(steady)
let v(vcm) = v(cm)
let ib_tia_i = v(fast)
let ib_tia_q = v(fast)
let ib_dac_i = v(fast)
let ib_dac_q = v(fast)
wrdata settle_800.txt ib_tia_i ib_tia_q ib_dac_i ib_dac_q v(vdd) v(en) v(por_n) v(vcm)
let ib_dac_i = v(slow)
wrdata order_a.txt ib_tia_i ib_tia_q ib_dac_i ib_dac_q v(vdd) v(en) v(por_n) v(vcm)
let ib_tia_i = v(slow)
let ib_dac_i = v(fast)
wrdata order_b.txt ib_tia_i ib_tia_q ib_dac_i ib_dac_q v(vdd) v(en) v(por_n) v(vcm)
let ib_tia_q = v(slow)
let ib_dac_i = v(slow)
let ib_dac_q = v(slow)
wrdata slow_1500.txt ib_tia_i ib_tia_q ib_dac_i ib_dac_q v(vdd) v(en) v(por_n) v(vcm)
let ib_tia_i = v(flat)
let ib_tia_q = v(flat)
let ib_dac_i = v(flat)
let ib_dac_q = v(flat)
wrdata flat.txt ib_tia_i ib_tia_q ib_dac_i ib_dac_q v(vdd) v(en) v(por_n) v(vcm)
let ib_tia_i = v(low)
let ib_tia_q = v(low)
let ib_dac_i = v(low)
let ib_dac_q = v(low)
wrdata low_800.txt ib_tia_i ib_tia_q ib_dac_i ib_dac_q v(vdd) v(en) v(por_n) v(vcm)
let ib_tia_i = v(fast)
let ib_tia_q = v(fast)
let ib_dac_q = v(fast)
wrdata mixed_800.txt ib_tia_i ib_tia_q ib_dac_i ib_dac_q v(vdd) v(en) v(por_n) v(vcm)
destroy all

let ib_tia_i = 10u
let ib_tia_q = 10u
let ib_dac_i = 10u
let ib_dac_q = 10u
print ib_tia_i ib_tia_q ib_dac_i ib_dac_q > designed_10.txt
let ib_dac_i = 7.4u
print ib_tia_i ib_tia_q ib_dac_i ib_dac_q > designed_mixed.txt
let ib_tia_i = 7.4u
let ib_tia_q = 7.4u
let ib_dac_q = 7.4u
print ib_tia_i ib_tia_q ib_dac_i ib_dac_q > designed_7u4.txt
let ib_tia_i = 1p
let ib_tia_q = 1p
let ib_dac_i = 1p
let ib_dac_q = 1p
print ib_tia_i ib_tia_q ib_dac_i ib_dac_q > designed_off.txt

tran 50n 14u
let v(vdd) = v(ramp)
let v(en) = v(ramp)
let v(por_n) = v(por)
let v(vcm) = v(ramp) * 0 + 0.7
let ib_tia_i = v(rise)
let ib_tia_q = v(rise)
let ib_dac_i = v(rise)
let ib_dac_q = v(rise)
wrdata ramp.txt ib_tia_i ib_tia_q ib_dac_i ib_dac_q v(vdd) v(en) v(por_n) v(vcm)
let v(por_n) = v(ramp) * 0
wrdata stuck.txt ib_tia_i ib_tia_q ib_dac_i ib_dac_q v(vdd) v(en) v(por_n) v(vcm)
.endc
.end
