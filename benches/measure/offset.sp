* Offset bisection: 13 trials of the input offset between -32 and +32 mV
* needs the source vtrial, the buffered decision cmpbuf and the rail vdd18, with decisions settled
* at 1.9, 12.9, 14.9 and 25.9 us of a 26 us transient: after a high overdrive, the trial, a low
* overdrive and the trial again
* Each trial sees two settled decisions, one after a 3.2 V overdrive and one after a 0.05 V one.
* The search follows the first, and a trial whose two decisions differ is counted as a recovery miss.
setplot const
let lo = -0.032
let hi = 0.032
let trials = 0
let decisions = 0
let misses = 0
let broken = 0
let bracket = 0
let step = 0

while step < 13
  if step = 0
    let vin = lo
  else
    if step = 1
      let vin = hi
    else
      let vin = (lo + hi) / 2
    end
  end
  alter vtrial dc = $&vin
  tran 2n 26u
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
  if step = 0
    if deca < logic_half
      let const.bracket = bracket + 1
    end
  else
    if step = 1
      if deca > logic_half
        let const.bracket = bracket + 1
      end
    else
      if deca > logic_half
        let const.hi = vin
      else
        let const.lo = vin
      end
    end
  end
  destroy all
  let const.step = step + 1
end

* A decision that was not read compares false both ways, so it fails the bracket.
if broken = 0 and bracket = 2
  let vos_mv = 1000 * (lo + hi) / 2
  let resolution_mv = 1000 * (hi - lo)
  print vos_mv resolution_mv decisions misses
else
  echo offset search failed: broken $&broken, bracket $&bracket
end
