* Settling time: the last time vr_wave is more than 1% from its final value, counted from the
* end of a 10 us ramp, with the final value averaged from 140 to 150 us
* needs vr_wave in the tran plot

let missing = log(0) - log(0)
let vr_final = missing
meas tran vr_final avg vr_wave from=140u to=150u
let wave_ok = vecmin((vr_wave gt -1e300) * (vr_wave lt 1e300))
let final_ok = (vr_final gt 0) * (vr_final lt 1e300)

if wave_ok * final_ok
  let outside = abs(vr_wave / vr_final - 1) gt 0.01
  let last_outside = vecmax(outside * time)
  let settle_us = (last_outside - 10u) * 1e6
  * a wave still outside the band in its last 10 us has not settled, whatever its average
  let window_outside = vecmax(outside * (time ge 140u))
  if window_outside = 0
    print settle_us
  else
    echo "error: the drop is still more than 1% from its average in the last 10 us, so no settle_us is given"
  end
else
  echo "error: the drop has no finite positive final value, so no settle_us is given"
end
