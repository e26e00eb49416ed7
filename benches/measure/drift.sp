* Release drift: the drop 100 us after release against the drop 0.1 us before it
* needs vr_wave in the tran plot and trelease, the time at which the switch starts to open

let missing = log(0) - log(0)
let vr_release = missing
let vr_after = missing
* Times go to meas as microseconds, as the bench writes them, because the seconds that $& prints
* can parse one rounding step past the last point of a run that ends there.
let t_before_us = (trelease - 0.1u) * 1e6
let t_after_us = (trelease + 100u) * 1e6
set t_before_text = "$&t_before_us"
set t_after_text = "$&t_after_us"
meas tran vr_release find vr_wave at={$t_before_text}u
meas tran vr_after find vr_wave at={$t_after_text}u
let drift_pct = abs(vr_after / vr_release - 1) * 100

if (drift_pct ge 0) * (drift_pct lt 1e300) * (vr_release gt 0)
  print drift_pct
else
  echo "error: the drop before or after release is missing or not positive, so no drift_pct is given"
end
