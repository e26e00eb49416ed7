* Calibration figures: drop error 100 us after release, untrimmed drop, start-up peak, code
* needs, in the tran plot, vr_wave, vf_wave, vrefdac_wave, the pins rstsw, cmpclk, rst_n,
* code0 to code7, half and vdd18, and rs_ohm and tclk

* events, at half the 1.8 V rail's typical level
let missing = log(0) - log(0)
let t_release = missing
let t_first_strobe = missing
let t_reset = missing
meas tran t_release when v(rstsw)=0.9 fall=last
meas tran t_first_strobe when v(cmpclk)=0.9 rise=1
meas tran t_reset when v(rst_n)=0.9 rise=1
let t_untrimmed = t_first_strobe - 1u
let t_first_trial_end = t_first_strobe + tclk
let t_check = t_release + 100u

* drops
let vr_untrimmed = missing
let startup_peak_v = missing
let vr_final = missing
let vf_release = missing
let vrefdac_release = missing
meas tran vr_untrimmed find vr_wave at=$&t_untrimmed
meas tran startup_peak_v max vr_wave from=0 to=$&t_first_trial_end
meas tran vr_final find vr_wave at=$&t_check
meas tran vf_release find vf_wave at=$&t_release
meas tran vrefdac_release find vrefdac_wave at=$&t_release

* code
.include code_word.sp
let code_bits = missing
let half_bit = missing
let logic_high = missing
meas tran code_bits find code_word at=$&t_check
meas tran half_bit find v(half) at=$&t_check
meas tran logic_high find v(vdd18) at=$&t_check

* figures
let vr_error_mv = abs(vr_final - 1.0) * 1000
let vr_untrimmed_mv = (vr_untrimmed - 1.0) * 1000
let vf_minus_vrefdac_mv = (vf_release - vrefdac_release) * 1000
let code = floor(code_bits / logic_high + 0.5)
let half_on = floor(half_bit / logic_high + 0.5)
let i_ma = vr_final / rs_ohm * 1000
let t_release_us = t_release * 1e6
let strobe_after_reset_us = (t_first_strobe - t_reset) * 1e6

* Every figure must be a number, and the wave must reach 100 us past the last release.
* A let that fails leaves its vector as it was, so each check has a name of its own.
let calib_ok = 0
let drop_ok = (vr_error_mv lt 1e300) * (vr_untrimmed_mv gt -1e300) * (vr_untrimmed_mv lt 1e300)
let filter_ok = (vf_minus_vrefdac_mv gt -1e300) * (vf_minus_vrefdac_mv lt 1e300)
let code_ok = (code ge 0) * (code le 255) * (half_on ge 0) * (half_on le 1)
let current_ok = (i_ma gt -1e300) * (i_ma lt 1e300)
let time_ok = (t_release_us gt 0) * (t_release_us lt 1e300)
let time_ok = time_ok * (strobe_after_reset_us gt -1e300) * (strobe_after_reset_us lt 1e300)
let peak_ok = (startup_peak_v gt -1e300) * (startup_peak_v lt 1e300)
let calib_ok = drop_ok * filter_ok * code_ok * current_ok * time_ok * peak_ok
if calib_ok
  print vr_error_mv vr_untrimmed_mv vf_minus_vrefdac_mv code half_on i_ma t_release_us strobe_after_reset_us startup_peak_v
else
  echo "error: a calibration event or drop is missing or not a number, so no calibration figure is given"
end
