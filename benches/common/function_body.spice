* ------------------------------------------------------------------
* function_body.spice   supplies and pins of the function benches
* ------------------------------------------------------------------
.include ../../spice/pickup_mixer.spice
.include ../../spice/sequencer_cosim.spice
.include drivers.spice

* reltol relaxed from 1e-3 halves the run time with the LO running; the
* gain bench at typical moved by 0.02 dB. KLU in place of Sparse takes a
* fifth off the gain bench's CPU time and moved its I and Q gains by
* 0.04 dB at most.
.options reltol=3e-3 klu

.param flo=433.92e6 fif=2e6 aoc=10m fclk=16e6 pd_fall=20n

* ------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------
* The bench drivers have a supply of their own, so i(vdd) is the macro's.
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}
xclk clk vdrv 0 clk_drive fclk={fclk}
xpd  pd  vdrv 0 pd_drive fall={pd_fall}
