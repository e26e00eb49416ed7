* Phase margin of the follower loop: T = H/(1 - H) with H = follower_out/follower_in
* needs, in the ac plot, follower_in, follower_out and bias_error_pct

* loop gain
let h = follower_out / follower_in
let t = h / (1 - h)
let t_db = db(t)
let t_phase = 180 / pi * cph(t)

* A failed measure keeps the value it had, so each starts as NaN.
let missing = log(0) - log(0)
let t_10k_db = missing
let f_unity = missing
let phase_unity = missing
meas ac t_10k_db find t_db at=10e3
meas ac f_unity when t_db=0 fall=1
meas ac phase_unity find t_phase when t_db=0 fall=1
let pm_deg = 180 + phase_unity
let loop_ok = 0
let margin_ok = (pm_deg gt -1e300) * (pm_deg lt 1e300) * (f_unity gt 0) * (f_unity lt 1e300)
let gain_ok = (t_10k_db gt -1e300) * (t_10k_db lt 1e300)
let loop_ok = margin_ok * gain_ok

if bias_error_pct le 1
  if loop_ok
    print f_unity t_10k_db pm_deg
  else
    echo "error: the loop gain has no falling 0 dB crossing or no value at 10 kHz, so no pm_deg is given"
  end
else
  echo "error: the bench ran more than 1% away from 1.0 V/rsens, so no pm_deg is given"
end
