* Dropout: VSD at which OPEN first rises as OUT ramps up, and the current's change there
* needs vsd_wave (V), i_wave (mA) and open_wave (V) in the tran plot, thealthy (s), a time
* at the healthy drop before the ramp, and logic_rail, the 1.8 V rail's level

let missing = log(0) - log(0)
let t_open = missing
let vsd_at_open = missing
let i_open = missing
let i_healthy = missing
let open_half = logic_rail / 2
let open_ok = (open_half gt 0.5) * (open_half lt 1.5)

* The flag must start low, or its first rise is no threshold.
if open_ok
  let open_ok = open_wave[0] lt open_half
end
if open_ok
  meas tran i_healthy find i_wave at=$&thealthy
  meas tran t_open when open_wave=$&open_half rise=1
  meas tran vsd_at_open find vsd_wave at=$&t_open
  meas tran i_open find i_wave at=$&t_open
end
let current_change = (i_open - i_healthy) / i_healthy * 100

* VSD must be falling where the flag rises, so the rise comes after the healthy point.
let found = (vsd_at_open gt -1e300) * (vsd_at_open lt 1e300) * (current_change gt -1e300) * (current_change lt 1e300) * open_ok
if found
  let found = t_open gt thealthy
end
if found
  let open_vsd_v = vsd_at_open
  let open_current_change_pct = current_change
  print open_vsd_v open_current_change_pct
else
  echo "error: OPEN never rose from low after the healthy point, or a wave is missing, so no open_vsd_v is given"
end
