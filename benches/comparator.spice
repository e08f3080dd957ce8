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
.param vd=0 vpre=0 vcm=0.6
vsupply vdd 0 {vdd}

* 16 MHz clock, high from 10 ns to 72.5 ns, through a kit buffer
vclock clk_src 0 pulse(0 {vdd} 10n 100p 100p 62.4n 125n)
xclock clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* TIA outputs, 100 ohm and 1 pF each. Each trial first takes a decision
* at vpre, then moves to vd at 80 ns, during the precharge, for the
* decision that is read.
vinp src_p 0 pwl(0 {vcm + vpre/2} 80n {vcm + vpre/2} 81n {vcm + vd/2})
vinn src_n 0 pwl(0 {vcm - vpre/2} 80n {vcm - vpre/2} 81n {vcm - vd/2})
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
* Each trial is preceded by a 50 mV decision of the opposite sign, so a
* comparator that fails to resolve keeps the wrong answer in its SR latch
* and reads as offset instead of hiding. The decision of the trial is
* read just before the third rising edge. The first two trials check
* the bracket ends.
.control
set wr_vecnames
set wr_singlescale
let span = 20e-3
let kick = 50e-3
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
  let vfirst = kick
  if vtry > 0
    let vfirst = -kick
  end
  alterparam vd = $&vtry
  alterparam vpre = $&vfirst
  reset
  tran 0.2n 255n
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
  destroy all
  let k = k + 1
end

setplot const
let round = vector(steps)
setscale round
wrdata search.txt trial decision

* ------------------------------------------------------------------
* Decision time and kickback
* ------------------------------------------------------------------
* 1 mV past the trip point in each direction, after a decision of the
* opposite sign, then a trial at the trip point with no step for the
* kickback record.
let trip = (low + high) / 2
let vup = trip + 1e-3
let vdown = trip - 1e-3
let vpreup = -kick
let vpredown = kick
alterparam vd = $&vup
alterparam vpre = $&vpreup
reset
tran 0.05n 255n
wrdata decide_rise.txt v(clk) v(out)
destroy all
setplot const
alterparam vd = $&vdown
alterparam vpre = $&vpredown
reset
tran 0.05n 255n
wrdata decide_fall.txt v(clk) v(out)
destroy all
setplot const
alterparam vd = $&trip
alterparam vpre = $&trip
reset
tran 0.2n 130n
wrdata kick.txt v(inp) v(inn)
.endc
.end
