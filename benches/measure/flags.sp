* Sensor flag figures: flags at the end, time to the flag of a fault at start-up or after release,
* and the drop error after each fault of the sequence ends
* needs, in the tran plot, vr_wave, done_wave, open_flag_wave, short_flag_wave and the pin vdd18,
* and the constants rs_ohm, sequence, t_open, t_short, fault_length and recovery

* Sensors of 100 kOhm or more start open, and sensors of 100 Ohm or less start shorted.
let missing = log(0) - log(0)
let open_start = rs_ohm ge 100e3
let short_start = rs_ohm le 100
let healthy_start = (open_start eq 0) * (short_start eq 0)

* events, at half the 1.8 V rail
* The end is read by index: $&t_end can parse one rounding step past the last point (a run that
* stops at 2.772 ms), and then every find at it fails.
let end_index = length(time) - 1
let t_end = time[end_index]
let logic_high = missing
let logic_high = v(vdd18)[end_index]
let logic_half = logic_high / 2
let t_done = missing
let t_open_flag = missing
let t_short_flag = missing
* A flag that never crosses is not measured, so no failed meas stands in the log of a healthy run.
meas tran t_done when done_wave=$&logic_half rise=1
if vecmax(open_flag_wave) gt logic_half
  meas tran t_open_flag when open_flag_wave=$&logic_half rise=1
end
if vecmax(short_flag_wave) gt logic_half
  meas tran t_short_flag when short_flag_wave=$&logic_half rise=1
end
let open_end = missing
let short_end = missing
let open_end = open_flag_wave[end_index]
let short_end = short_flag_wave[end_index]

* flags at the end of the run, 0 or 1 each
let flags_ok = (logic_high gt 1) * (logic_high lt 2.5) * (t_done gt 0) * (t_done lt t_end)
let flags_ok = flags_ok * (open_end gt -1) * (open_end lt 3) * (short_end gt -1) * (short_end lt 3)
if flags_ok
  let sensor_open_end = floor(open_end / logic_high + 0.5)
  let sensor_short_end = floor(short_end / logic_high + 0.5)
  let flags_at_end = sensor_open_end + sensor_short_end
  if healthy_start * (sequence eq 0)
    print sensor_open_end sensor_short_end flags_at_end
  end
else
  echo "error: done or a flag level is missing, so no flag figure is given"
end

* fault from power-up: its own flag after done, and never the other one
* A flag that never rises leaves its time a NaN, which fails every comparison below.
if flags_ok * (healthy_start eq 0) * (sequence eq 0)
  if open_start
    let t_flag = t_open_flag
    let other_rose = t_short_flag gt 0
  else
    let t_flag = t_short_flag
    let other_rose = t_open_flag gt 0
  end
  let startup_ok = (t_flag gt t_done) * (t_flag lt t_end) * (other_rose eq 0)
  if startup_ok
    let flag_startup_us = (t_flag - t_done) * 1e6
    print flag_startup_us
  else
    echo "error: the fault's own flag did not rise after done, or the other flag rose"
  end
end

* sequence after release: open, recovery, short, recovery
if flags_ok * healthy_start * (sequence eq 1)
  let t_open_end = t_open + fault_length
  let t_short_end = t_short + fault_length
  let t_open_check = t_open_end + recovery
  let t_short_check = t_short_end + recovery
  let t_before = t_open - 1e-6
  let vr_before = missing
  let vr_open_check = missing
  let vr_short_check = missing
  meas tran vr_before find vr_wave at=$&t_before
  meas tran vr_open_check find vr_wave at=$&t_open_check
  meas tran vr_short_check find vr_wave at=$&t_short_check
  let sequence_ok = (t_open - t_done ge 100e-6) * (t_open_check lt t_short) * (t_short_check le t_end)
  let sequence_ok = sequence_ok * (t_open_flag gt t_open) * (t_open_flag lt t_short)
  let sequence_ok = sequence_ok * (t_short_flag gt t_short) * (t_short_flag lt t_end)
  let sequence_ok = sequence_ok * (vr_before gt -1e300) * (vr_open_check gt -1e300) * (vr_short_check gt -1e300)
  if sequence_ok
    let flag_open_us = (t_open_flag - t_open) * 1e6
    let flag_short_us = (t_short_flag - t_short) * 1e6
    let flag_after_release_us = (flag_open_us + flag_short_us + abs(flag_open_us - flag_short_us)) / 2
    let recovery_open_mv = abs(vr_open_check - 1.0) * 1000
    let recovery_short_mv = abs(vr_short_check - 1.0) * 1000
    let fault_recovery_mv = (recovery_open_mv + recovery_short_mv + abs(recovery_open_mv - recovery_short_mv)) / 2
    let shift_open_mv = abs(vr_open_check - vr_before) * 1000
    let shift_short_mv = abs(vr_short_check - vr_before) * 1000
    let fault_shift_mv = (shift_open_mv + shift_short_mv + abs(shift_open_mv - shift_short_mv)) / 2
    let done_to_open_us = (t_open - t_done) * 1e6
    print flag_open_us flag_short_us flag_after_release_us recovery_open_mv recovery_short_mv
    print fault_recovery_mv fault_shift_mv done_to_open_us
  else
    echo "error: the fault sequence is out of order, a flag is missing or early, or a drop is missing"
  end
end
