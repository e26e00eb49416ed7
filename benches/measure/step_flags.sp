* Flags: how many of OPEN and SHORT were high at any time after the sensor step
* needs open_wave and short_wave (V) in the tran plot, tstep (s), the step's time, and
* logic_rail, the 1.8 V rail's level

let missing = log(0) - log(0)
let open_max = missing
let short_max = missing
let flag_half = logic_rail / 2
let tend = time[length(time) - 1]

* The run must go on at least 100 us past the step, longer than the logic's 80 us filter.
let flags_ok = (flag_half gt 0.5) * (flag_half lt 1.5) * (tend ge tstep + 100u)
if flags_ok
  meas tran open_max max open_wave from=$&tstep to=$&tend
  meas tran short_max max short_wave from=$&tstep to=$&tend
end
let flags_high = (open_max gt flag_half) + (short_max gt flag_half)

if (open_max gt -1e300) * (open_max lt 1e300) * (short_max gt -1e300) * (short_max lt 1e300) * flags_ok
  print flags_high
else
  echo "error: the run ends too soon after the step, or a flag wave is missing, so no flags_high is given"
end
