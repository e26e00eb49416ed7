* Tracking time constants: each offset wave's return to 1/e of its value at 2 us, counted from
* the end of the 1 us charge pulse, and tau_s, the slowest of the three
* needs vf_offset, tail_offset and sink_offset in the tran plot, each taken from its operating point

* steps
let missing = log(0) - log(0)
let vf_step = missing
let tail_step = missing
let sink_step = missing
meas tran vf_step find vf_offset at=2u
meas tran sink_step find sink_offset at=2u
meas tran tail_step find tail_offset at=2u
let vf_mark = vf_step / exp(1)
let tail_mark = tail_step / exp(1)
let sink_mark = sink_step / exp(1)

* returns
let t_vf = missing
let t_tail = missing
let t_sink = missing
meas tran t_vf when vf_offset=$&vf_mark cross=1 from=2u
meas tran t_tail when tail_offset=$&tail_mark cross=1 from=2u
meas tran t_sink when sink_offset=$&sink_mark cross=1 from=2u

* figures
let vf_step_mv = vf_step * 1000
let tail_step_mv = tail_step * 1000
let sink_step_mv = sink_step * 1000
let tau_vf_s = t_vf - 1u
let tau_tail_s = t_tail - 1u
let tau_sink_s = t_sink - 1u
let tau_s = max(tau_vf_s, max(tau_tail_s, tau_sink_s))

* A step under 0.1 mV is no step, and its 1/e mark would sit in the settling noise.
let track_ok = 0
let step_ok = (abs(vf_step_mv) gt 0.1) * (abs(tail_step_mv) gt 0.1) * (abs(sink_step_mv) gt 0.1)
let step_ok = step_ok * (abs(vf_step_mv) lt 1e300) * (abs(tail_step_mv) lt 1e300) * (abs(sink_step_mv) lt 1e300)
let return_ok = (tau_vf_s gt 0) * (tau_tail_s gt 0) * (tau_sink_s gt 0) * (tau_s lt 1e300)
let track_ok = step_ok * return_ok
if track_ok
  print vf_step_mv tail_step_mv sink_step_mv tau_vf_s tau_tail_s tau_sink_s tau_s
else
  echo "error: an offset step is missing or never returns to 1/e, so no tau_s is given"
end
