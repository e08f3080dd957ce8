* ------------------------------------------------------------------
* drivers.spice   bench LO and clock drivers with real edges
* ------------------------------------------------------------------
* Each pin is driven by a kit buffer, as from the radio's own CMOS
* logic, so the macro sees real edges and a real source impedance. The
* 100 ohm ahead of each buffer keeps a bare source off a gate: with the
* gate-level sequencer, ngspice stopped on "timestep too small" at a
* clock edge without it.

* ------------------------------------------------------------------
* Four LO phases a quarter period apart, from time start, 50% duty unless
* a crossing sets another
* ------------------------------------------------------------------
.subckt lo_drive lo_0 lo_90 lo_180 lo_270 vdd vss
+ params: flo=433.92e6 start=0 edge=50p duty=0.5
vp0   s0   vss pulse(0 {vdd} {start}                 {edge} {edge} {duty/flo-edge} {1/flo})
vp90  s90  vss pulse(0 {vdd} {start + 0.25/flo}      {edge} {edge} {duty/flo-edge} {1/flo})
vp180 s180 vss pulse(0 {vdd} {start + 0.50/flo}      {edge} {edge} {duty/flo-edge} {1/flo})
vp270 s270 vss pulse(0 {vdd} {start + 0.75/flo}      {edge} {edge} {duty/flo-edge} {1/flo})
r0    s0   p0   100
r90   s90  p90  100
r180  s180 p180 100
r270  s270 p270 100
xb0   p0   vss vss vdd vdd lo_0   sky130_fd_sc_hd__buf_2
xb90  p90  vss vss vdd vdd lo_90  sky130_fd_sc_hd__buf_2
xb180 p180 vss vss vdd vdd lo_180 sky130_fd_sc_hd__buf_2
xb270 p270 vss vss vdd vdd lo_270 sky130_fd_sc_hd__buf_2
.ends lo_drive

* ------------------------------------------------------------------
* The same four phases as full-swing sines until time quiet, then as
* pulses
* ------------------------------------------------------------------
* Each pin carries a full-swing sine with the pulse's mid-supply
* crossings, added after its buffer while the buffer is held low. The
* pulses take over at the next whole LO period, in the middle of each
* phase's low half where the sine is at 0 V.
.subckt lo_drive_quiet lo_0 lo_90 lo_180 lo_270 vdd vss
+ params: flo=433.92e6 quiet=0 edge=50p
.param first={ceil(quiet * flo) / flo}
vp0   s0   vss pulse(0 {vdd} {first}                 {edge} {edge} {0.5/flo-edge} {1/flo})
vp90  s90  vss pulse(0 {vdd} {first + 0.25/flo}      {edge} {edge} {0.5/flo-edge} {1/flo})
vp180 s180 vss pulse(0 {vdd} {first + 0.50/flo}      {edge} {edge} {0.5/flo-edge} {1/flo})
vp270 s270 vss pulse(0 {vdd} {first + 0.75/flo}      {edge} {edge} {0.5/flo-edge} {1/flo})
r0    s0   p0   100
r90   s90  p90  100
r180  s180 p180 100
r270  s270 p270 100
xb0   p0   vss vss vdd vdd b0   sky130_fd_sc_hd__buf_2
xb90  p90  vss vss vdd vdd b90  sky130_fd_sc_hd__buf_2
xb180 p180 vss vss vdd vdd b180 sky130_fd_sc_hd__buf_2
xb270 p270 vss vss vdd vdd b270 sky130_fd_sc_hd__buf_2

* sines, switched off at 0 V
bq0   lo_0   b0   v = (time > ({-0.25/flo}) && time < ({first - 0.25/flo}))
+ ? {vdd/2} * (1 + sin({2*pi*flo} * (time - ({edge/2})))) : 0
bq90  lo_90  b90  v = (time > ({0}) && time < ({first}))
+ ? {vdd/2} * (1 + sin({2*pi*flo} * (time - ({0.25/flo + edge/2})))) : 0
bq180 lo_180 b180 v = (time > ({0.25/flo}) && time < ({first + 0.25/flo}))
+ ? {vdd/2} * (1 + sin({2*pi*flo} * (time - ({0.50/flo + edge/2})))) : 0
bq270 lo_270 b270 v = (time > ({0.50/flo}) && time < ({first + 0.50/flo}))
+ ? {vdd/2} * (1 + sin({2*pi*flo} * (time - ({0.75/flo + edge/2})))) : 0
.ends lo_drive_quiet

* ------------------------------------------------------------------
* 16 MHz sequencer clock
* ------------------------------------------------------------------
.subckt clk_drive clk vdd vss params: fclk=16e6 edge=200p
vp s vss pulse(0 {vdd} 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})
rs s p 100
xb p vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
.ends clk_drive

* The same clock from a sine, squared by the kit buffer. A pulse source
* puts a breakpoint on each edge; with the macro in power-down and the
* gate-level sequencer in reset, ngspice stopped on "timestep too small"
* at the second falling one after pd rose (SPARSE and KLU, gear and trap).
* The sine has no breakpoints, and the buffer still gives the pin a real
* edge.
.subckt clk_drive_sine clk vdd vss params: fclk=16e6
vp s vss sin({vdd/2} {vdd/2} {fclk} 0 0 -90)
rs s p 100
xb p vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
.ends clk_drive_sine

* The same clock as pulses until the whole period before pulses_until,
* then from a sine, so that the pulse breakpoints set short steps on
* the clock edges while the sequencer counts, and none once it is held
* in reset. The pulse source ends low and the sine starts from 0 V.
.subckt clk_drive_pulse_sine clk vdd vss params: fclk=16e6 edge=200p pulses_until=1
.param periods={floor(pulses_until * fclk)}
vp s1 vss pulse(0 {vdd} 0 {edge} {edge} {0.5/fclk-edge} {1/fclk} {periods})
vs s  s1  sin({vdd/2} {vdd/2} {fclk} {periods/fclk} 0 -90)
rs s p 100
xb p vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
.ends clk_drive_pulse_sine

* ------------------------------------------------------------------
* Power-down pin, falling at time fall and rising again at time rise
* ------------------------------------------------------------------
.subckt pd_drive pd vdd vss params: fall=100n rise=1 edge=200p
vp s vss pwl(0 {vdd} {fall} {vdd} {fall+edge} 0 {rise} 0 {rise+edge} {vdd})
rs s p 100
xb p vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
.ends pd_drive
