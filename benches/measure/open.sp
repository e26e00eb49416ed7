* Open threshold: VDD - X at which OPEN first rises as X ramps up toward VDD
* needs vsg_wave (VDD - X) and open_wave (V) in the tran plot, and logic_rail, the 1.8 V rail's level

let missing = log(0) - log(0)
let t_open = missing
let vsg_at_open = missing
let open_half = logic_rail / 2
let open_ok = (open_half gt 0.5) * (open_half lt 1.5)

* The flag must start low, or its first rise is no threshold.
if open_ok
  let open_ok = open_wave[0] lt open_half
end
if open_ok
  meas tran t_open when open_wave=$&open_half rise=1
  meas tran vsg_at_open find vsg_wave at=$&t_open
end

* The flag must rise below the VDD - X it started from, as X rises.
if (vsg_at_open gt -1e300) * (vsg_at_open lt 1e300) * open_ok
  let vsg_start = vsg_wave[0]
  if vsg_at_open lt vsg_start
    let open_threshold_v = vsg_at_open
    print open_threshold_v
  else
    echo "error: OPEN rose with VDD - X above its starting value, so no open_threshold_v is given"
  end
else
  echo "error: OPEN never rose from low as X rose, or a wave is missing, so no open_threshold_v is given"
end
