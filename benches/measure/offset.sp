* Offset bisection: 10 trials of the input offset between -16 and +16 mV
* needs the source vtrial, the buffered decision cmpbuf and the rail vdd18, with decisions settled
* at 1.9, 12.9, 14.9 and 25.9 us of a 26 us transient: after a high overdrive, the trial, a low
* overdrive and the trial again
* Each trial sees two settled decisions, one after a 3.2 V overdrive and one after a 0.05 V one.
* The search follows the first, and a trial whose two decisions differ is counted as a recovery miss.
* The bracket is held when the search has seen both decisions, so that both ends have moved; the
* two trials at the ends that the search once spent on it are left out.
setplot const
let lo = -0.016
let hi = 0.016
let trials = 0
let decisions = 0
let misses = 0
let broken = 0
let bracket = 0
let seen_high = 0
let seen_low = 0
let step = 0

* The clock and input edges are breakpoints; a 20 ns step ceiling gave every sample the 2 ns one did.
while step < 10
  let vin = (lo + hi) / 2
  alter vtrial dc = $&vin
  tran 2n 26u 0 20n
  let logic_half = 0.5 * v(vdd18)[0]

  meas tran dech find v(cmpbuf) at=1.9u
  meas tran deca find v(cmpbuf) at=12.9u
  meas tran decl find v(cmpbuf) at=14.9u
  meas tran decb find v(cmpbuf) at=25.9u
  let const.trials = trials + 1
  let const.decisions = decisions + 4
  if dech < logic_half
    let const.broken = broken + 1
  end
  if decl > logic_half
    let const.broken = broken + 1
  end
  if (deca > logic_half) ne (decb > logic_half)
    let const.misses = misses + 1
  end
  if deca > logic_half
    let const.hi = vin
    let const.seen_high = 1
  else
    let const.lo = vin
    let const.seen_low = 1
  end
  destroy all
  let const.step = step + 1
end

* A decision that was not read compares false both ways, so it counts as broken.
let bracket = seen_high + seen_low
if broken = 0 and bracket = 2
  let vos_mv = 1000 * (lo + hi) / 2
  let resolution_mv = 1000 * (hi - lo)
  print vos_mv resolution_mv decisions misses
else
  echo offset search failed: broken $&broken, bracket $&bracket
end
