* Supply step: the drop 100 us after the 5 V rail steps against the drop 1 us before
* needs vr_wave in the tran plot and tstep, the time at which the rail starts to step

let missing = log(0) - log(0)
let vr_before = missing
let vr_after = missing
* Times go to meas as microseconds, as the bench writes them, because the seconds that $& prints
* can parse one rounding step past the last point of a run that ends there.
let t_before_us = (tstep - 1u) * 1e6
let t_after_us = (tstep + 100u) * 1e6
set t_before_text = "$&t_before_us"
set t_after_text = "$&t_after_us"
meas tran vr_before find vr_wave at={$t_before_text}u
meas tran vr_after find vr_wave at={$t_after_text}u
let vr_shift_mv = abs(vr_after - vr_before) * 1000

if (vr_shift_mv ge 0) * (vr_shift_mv lt 1e300) * (vr_before gt 0)
  print vr_shift_mv
else
  echo "error: the drop before or after the step is missing or not positive, so no vr_shift_mv is given"
end
