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

* ------------------------------------------------------------------
* Power-down pin, falling at time fall and rising again at time rise
* ------------------------------------------------------------------
.subckt pd_drive pd vdd vss params: fall=100n rise=1 edge=200p
vp s vss pwl(0 {vdd} {fall} {vdd} {fall+edge} 0 {rise} 0 {rise+edge} {vdd})
rs s p 100
xb p vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
.ends pd_drive
