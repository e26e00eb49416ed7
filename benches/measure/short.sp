* Short threshold: the sensor drop at which SHORT first rises as the drop ramps down
* needs vr_wave and short_wave (V) in the tran plot, and logic_rail, the 1.8 V rail's level

let missing = log(0) - log(0)
let t_short = missing
let vr_at_short = missing
let short_half = logic_rail / 2
let short_ok = (short_half gt 0.5) * (short_half lt 1.5)

* The flag must start low, or its first rise is no threshold.
if short_ok
  let short_ok = short_wave[0] lt short_half
end
if short_ok
  meas tran t_short when short_wave=$&short_half rise=1
  meas tran vr_at_short find vr_wave at=$&t_short
end

* The flag must rise below the drop it started from, on the way down.
if (vr_at_short gt -1e300) * (vr_at_short lt 1e300) * short_ok
  let vr_start = vr_wave[0]
  if vr_at_short lt vr_start
    let short_threshold_v = vr_at_short
    print short_threshold_v
  else
    echo "error: SHORT rose with the drop above its starting value, so no short_threshold_v is given"
  end
else
  echo "error: SHORT never rose from low as the drop fell, or a wave is missing, so no short_threshold_v is given"
end
