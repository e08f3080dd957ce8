* make_records: generates the comparator test records with known answers
* ------------------------------------------------------------------
* make_records.spice   known-answer records for meas/comparator.tcl
* ------------------------------------------------------------------
* Run with "ngspice -b make_records.spice" in this folder. The search
* is the bench's own bisection over +-20 mV in 13 trials, run against
* an ideal comparator that decides 1 above its trip point. Known answers:
*   positive.txt  trip point +0.4321 mV
*   negative.txt  trip point -1.2345 mV
*   never.txt     trip point +30 mV, outside the span, so no trial
*                 decides 1, which must fail
*   inverted.txt  decisions inverted, so a 0 lies above a 1, which
*                 must fail
*   kick.txt      inputs 0.1 mV apart with a 3 mV triangular bump on
*                 inp from 20 to 22 ns: kickback 3 mV
vbump bump 0 pwl(0 0.70005 20n 0.70005 21n 0.70305 22n 0.70005 60n 0.70005)
vflat flat 0 0.69995
rbump bump 0 1k
rflat flat 0 1k

.control
set wr_vecnames
set wr_singlescale
tran 0.1n 60n
let v(inp) = v(bump)
let v(inn) = v(flat)
wrdata kick.txt v(inp) v(inn)
destroy all

let trips = vector(4)
let trips[0] = 0.4321e-3
let trips[1] = -1.2345e-3
let trips[2] = 30e-3
let trips[3] = 0.4321e-3
let span = 20e-3
let steps = 13
let case = 0
while case < 4
  let trip = trips[case]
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
    let trial[k] = vtry
    let decision[k] = 0
    if vtry > trip
      let decision[k] = 1
    end
    if case = 3
      let decision[k] = 1 - decision[k]
    end
    if k > 1
      if vtry > trip
        let high = vtry
      else
        let low = vtry
      end
    end
    let k = k + 1
  end
  let round = vector(steps)
  setscale round
  if case = 0
    wrdata positive.txt trial decision
  end
  if case = 1
    wrdata negative.txt trial decision
  end
  if case = 2
    wrdata never.txt trial decision
  end
  if case = 3
    wrdata inverted.txt trial decision
  end
  let case = case + 1
end
.endc
.end
