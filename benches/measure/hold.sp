* Hold error and code of the released state, from an operating point
* needs vf_held, vrefdac_held and the pins code0 to code7, half and vdd18 in the op plot

let hold_error_mv = abs(vf_held - vrefdac_held) * 1000
.include code_word.sp
let code = floor(code_word / v(vdd18) + 0.5)
let half_on = floor(v(half) / v(vdd18) + 0.5)

* A let that fails leaves its vector as it was, so each check has a name of its own.
let hold_ok = 0
let error_ok = (hold_error_mv ge 0) * (hold_error_mv lt 1e300)
let code_ok = (code ge 0) * (code le 255) * (half_on ge 0) * (half_on le 1)
let hold_ok = error_ok * code_ok
if hold_ok
  print hold_error_mv code half_on
else
  echo "error: VF, VREFDAC or a logic pin is missing or out of range, so no hold_error_mv is given"
end
