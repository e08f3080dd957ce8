* make_iq_skew: generates the lo_window I/Q skew test records
* ------------------------------------------------------------------
* make_iq_skew.spice   known-answer I/Q skew records for lo_window.tcl
* ------------------------------------------------------------------
* Run with "ngspice -b make_iq_skew.spice" in this folder. It writes
* q_late.txt, q_early.txt, mixed_late.txt and mixed_early.txt. The
* gates swing 0 to 1.8 V with 50 ps edges, start a quarter period apart
* and are high for their width w at the 0.9 V threshold of stimulus.txt.
* With T the LO period, the skew is ((w0 + w180) - (w90 + w270)) / 4:
*   q_late       w0 = w180 = 0.47 T, w90 = w270 = 0.45 T: +0.01 T (+23.05 ps)
*   q_early      w0 = w180 = 0.45 T, w90 = w270 = 0.47 T: -0.01 T (-23.05 ps)
*   mixed_late   w0 = w180 = 0.47 T and 0.44 T in turn, w90 = w270 =
*                0.45 T: +23.05 ps and -11.52 ps in turn, worst +23.05 ps
*   mixed_early  w0 = w180 = 0.455 T and 0.43 T in turn: +5.76 ps and
*                -23.05 ps in turn, worst -23.05 ps
.param flo=433.92e6 period={1/flo} edge=50p

.subckt gate out params: delay=0 width=1n period=2.3n edge=50p
v1 out 0 pulse(0 1.8 {delay} {edge} {edge} {width - edge} {period})
.ends

* two interleaved trains of period 2T, whose widths alternate
.subckt gate2 out params: delay=0 width_a=1n width_b=1n period=2.3n edge=50p
va out mid pulse(0 1.8 {delay} {edge} {edge} {width_a - edge} {2*period})
vb mid 0   pulse(0 1.8 {delay + period} {edge} {edge} {width_b - edge} {2*period})
.ends

xs0   s0   gate delay=0             width={0.45*period} period={period}
xs90  s90  gate delay={0.25*period} width={0.45*period} period={period}
xs180 s180 gate delay={0.50*period} width={0.45*period} period={period}
xs270 s270 gate delay={0.75*period} width={0.45*period} period={period}
xl0   l0   gate delay=0             width={0.47*period} period={period}
xl90  l90  gate delay={0.25*period} width={0.47*period} period={period}
xl180 l180 gate delay={0.50*period} width={0.47*period} period={period}
xl270 l270 gate delay={0.75*period} width={0.47*period} period={period}
xa0   a0   gate2 delay=0             width_a={0.47*period} width_b={0.44*period} period={period}
xa180 a180 gate2 delay={0.50*period} width_a={0.47*period} width_b={0.44*period} period={period}
xb0   b0   gate2 delay=0             width_a={0.455*period} width_b={0.43*period} period={period}
xb180 b180 gate2 delay={0.50*period} width_a={0.455*period} width_b={0.43*period} period={period}

.control
set wr_vecnames
set wr_singlescale
tran 5p 14n 1n 5p
linearize
let g0 = v(l0)
let g90 = v(s90)
let g180 = v(l180)
let g270 = v(s270)
wrdata q_late.txt g0 g90 g180 g270
let g0 = v(s0)
let g90 = v(l90)
let g180 = v(s180)
let g270 = v(l270)
wrdata q_early.txt g0 g90 g180 g270
let g0 = v(a0)
let g90 = v(s90)
let g180 = v(a180)
let g270 = v(s270)
wrdata mixed_late.txt g0 g90 g180 g270
let g0 = v(b0)
let g180 = v(b180)
wrdata mixed_early.txt g0 g90 g180 g270
.endc
.end
