* make_lo_window: generates the lo_window test records with known answers
* ------------------------------------------------------------------
* make_lo_window.spice   known-answer records for meas/lo_window.tcl
* ------------------------------------------------------------------
* Run with "ngspice -b make_lo_window.spice" in this folder. It writes
* known.txt, late.txt, early.txt, reversed.txt and stimulus.txt. The
* gates swing 0 to 1.8 V with 50 ps edges and the threshold is 0.9 V,
* so each gate is high for its width w at threshold. With T the LO
* period:
*   known     every w = 0.46 T: windows 21.0 %, overlap -0.04 T (-92.18 ps)
*   late      g90 0.54 T, g270 0.52 T: worst window 29.0 % (I-), worst
*             overlap +0.04 T (92.18 ps, I- into Q-), next +0.02 T
*   early     g90 0.52 T, g270 0.54 T: the same worst figures, now at
*             I+ and I+ into Q+
*   reversed  known with g90 and g270 exchanged, so the phases turn the
*             wrong way
.param flo=433.92e6 period={1/flo} edge=50p
.param w_known={0.46*period} w_long={0.54*period} w_mid={0.52*period}

.subckt gate out params: delay=0 width=1n period=2.3n edge=50p
v1 out 0 pulse(0 1.8 {delay} {edge} {edge} {width - edge} {period})
.ends

x0    k0    gate delay=0             width={w_known} period={period}
x90   k90   gate delay={0.25*period} width={w_known} period={period}
x180  k180  gate delay={0.50*period} width={w_known} period={period}
x270  k270  gate delay={0.75*period} width={w_known} period={period}
xl90  l90   gate delay={0.25*period} width={w_long}  period={period}
xl270 l270  gate delay={0.75*period} width={w_mid}   period={period}
xe90  e90   gate delay={0.25*period} width={w_mid}   period={period}
xe270 e270  gate delay={0.75*period} width={w_long}  period={period}

.control
set wr_vecnames
set wr_singlescale
tran 5p 9n 1n 5p
linearize
let g0 = v(k0)
let g90 = v(k90)
let g180 = v(k180)
let g270 = v(k270)
wrdata known.txt g0 g90 g180 g270
let g90 = v(l90)
let g270 = v(l270)
wrdata late.txt g0 g90 g180 g270
let g90 = v(e90)
let g270 = v(e270)
wrdata early.txt g0 g90 g180 g270
let g90 = v(k270)
let g270 = v(k90)
wrdata reversed.txt g0 g90 g180 g270
echo "lo_frequency 433.92e6" > stimulus.txt
echo "threshold 0.9" >> stimulus.txt
.endc
.end
