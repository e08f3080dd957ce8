comparator offset search between TIA-like sources
* ------------------------------------------------------------------
* comparator.spice   StrongARM input offset by bisection
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply, clock and sources
* ------------------------------------------------------------------
* The inputs sit at 0.6 V, the lowest TIA output common mode of the three
* corners (0.605 V at slow_cold, 0.69 V at typical, 0.735 V at fast_hot in
* the trim bench), where the pair has the least overdrive and decides slowest.
.param vd=0 vcm=0.6
vsupply vdd 0 {vdd}

* 16 MHz clock, high from 10 ns to 72.5 ns, through a kit buffer
vclock clk_src 0 pulse(0 {vdd} 10n 100p 100p 62.4n 125n)
xclock clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* TIA outputs, 100 ohm and 1 pF each
vinp src_p 0 {vcm + vd/2}
vinn src_n 0 {vcm - vd/2}
rinp src_p inp 100
rinn src_n inn 100
cinp inp 0 1p
cinn inn 0 1p

* ------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------
xdut inp inn clk out vdd 0 comparator
xload out 0 0 vdd vdd out_b sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------
* Each trial starts from the operating point and reads out just before
* the second rising edge, so the SR latch must have held the decision
* through the precharge. The first two trials check the bracket ends.
.control
set wr_vecnames
set wr_singlescale
let span = 20e-3
let steps = 13
let trial = vector(steps) * 0
let decision = vector(steps) * 0
let low = -span
let high = span
let k = 0
while k < steps
  if k = 0
    let vtry = low
  else
    if k = 1
      let vtry = high
    else
      let vtry = (low + high) / 2
    end
  end
  alterparam vd = $&vtry
  reset
  tran 0.2n 130n
  let level = v(out)[length(v(out)) - 1]
  let half = 0.5 * v(vdd)[0]
  let trial[k] = vtry
  let decision[k] = 0
  if level > half
    let decision[k] = 1
  end
  if k > 1
    if level > half
      let high = vtry
    else
      let low = vtry
    end
  end
  if k = steps - 1
    wrdata kick.txt v(inp) v(inn)
  end
  destroy all
  let k = k + 1
end

setplot const
let round = vector(steps)
setscale round
wrdata search.txt trial decision
.endc
.end
