* Decision noise: preamp output noise and comparator input noise, referred to the preamp's input
* needs, in the current plot:
*   preamp_frequency, preamp_density    the preamp's differential output noise (V/rtHz)
*   comparator_frequency, comparator_density, comparator_gate_response
*                                       the comparator's noise referred to its source (V/rtHz) and the
*                                       gain from that source to its gates, on the same frequencies
*   gain_in, gain_out                   a DC sweep of the preamp's differential input and output
*   rail_level                          the 1.8 V rail (V)
*   comparator_dp, comparator_dn, comparator_xp, comparator_xn
*                                       the comparator's operating point in the noise analysis (V)
*   and what integration.sp gives: time_ok, integration_s and precharge_end_v
* The comparator integrates its input for T and counts its own noise up to 1/(2T). The preamp's
* noise counts over the whole sweep, more than the comparator's integration takes from it.

let missing = log(0) - log(0)
let decision_ok = 0

* Each check is one statement that starts from 0: a let that fails on a missing vector keeps the
* value it had, so a check built up over several lines would pass on what the first line found.

* preamp DC gain
let gain_ok = 0
let preamp_gain = missing
let preamp_gain = (gain_out[length(gain_out) - 1] - gain_out[0]) / (gain_in[length(gain_in) - 1] - gain_in[0])
let gain_ok = (length(gain_in) eq length(gain_out)) * (preamp_gain gt 0) * (preamp_gain lt 1e300)

* noise bandwidth of the comparator's integration
let noise_bandwidth_hz = missing
if time_ok
  let noise_bandwidth_hz = 1 / (2 * integration_s)
end

* preamp: a rising, finite sweep of at least two points
let preamp_points = 0
let preamp_ok = 0
let preamp_points = length(preamp_frequency) * (length(preamp_density) eq length(preamp_frequency))
if preamp_points ge 2
  let preamp_last = preamp_points - 1
  let preamp_before = preamp_points - 2
  let preamp_step = preamp_frequency[1,preamp_last] - preamp_frequency[0,preamp_before]
  let preamp_power = preamp_density * preamp_density
  let preamp_ok = vecmin(preamp_step gt 0) * (preamp_frequency[0] gt 0) * vecmin((preamp_power ge 0) * (preamp_power lt 1e300))
end

* comparator: the same, with its gate response on the same points
let comparator_points = 0
let comparator_ok = 0
let comparator_points = length(comparator_frequency) * (length(comparator_density) eq length(comparator_frequency)) * (length(comparator_gate_response) eq length(comparator_frequency))
if comparator_points ge 2
  let comparator_last = comparator_points - 1
  let comparator_before = comparator_points - 2
  let comparator_step = comparator_frequency[1,comparator_last] - comparator_frequency[0,comparator_before]
  let comparator_gate = comparator_density * comparator_gate_response
  let comparator_power = comparator_gate * comparator_gate
  let comparator_ok = vecmin(comparator_step gt 0) * (comparator_frequency[0] gt 0) * vecmin((comparator_power ge 0) * (comparator_power lt 1e300))
end

* preamp output noise over the whole sweep, trapezoids
* Past the sweep the integration weighs the noise by at most 1/(pi f T)^2, so a density that falls
* at the sweep's end and no longer rises leaves at most S/((pi T)^2 f) there; that must be under 1 %.
let preamp_total = missing
let preamp_tail_ok = 0
if preamp_ok * time_ok
  let preamp_total = mean(preamp_step * (preamp_power[1,preamp_last] + preamp_power[0,preamp_before]) / 2) * preamp_last
  let preamp_rest = preamp_power[preamp_last] / ((pi * integration_s)^2 * preamp_frequency[preamp_last])
  let preamp_tail_ok = (preamp_total gt 0) * (preamp_power[preamp_last] le preamp_power[preamp_before]) * (preamp_frequency[preamp_last] ge noise_bandwidth_hz) * (preamp_rest lt 0.01 * preamp_total)
end

* comparator input noise up to the noise bandwidth, the last trapezoid cut at it
let comparator_total = missing
let comparator_reach_ok = 0
if comparator_ok * time_ok
  let comparator_reach_ok = comparator_frequency[comparator_last] ge noise_bandwidth_hz
  let share = (noise_bandwidth_hz - comparator_frequency[0,comparator_before]) / comparator_step
  let share = share * (share gt 0)
  let share = share * (share le 1) + (share gt 1)
  let comparator_low = comparator_power[0,comparator_before]
  let comparator_cut = comparator_low + share * (comparator_power[1,comparator_last] - comparator_low)
  let comparator_total = mean(comparator_step * share * (comparator_low + comparator_cut) / 2) * comparator_last
end

* the comparator at balance, with DP and DN where the integration has them
let balance_ok = 0
let balance_ok = (abs(comparator_dp - comparator_dn) lt 0.01) * (abs(comparator_xp - comparator_xn) lt 0.01) * (comparator_dp ge precharge_end_v) * (comparator_dp le rail_level - 0.05)

* referred to the preamp's input by its DC gain, summed in power
let decision_ok = balance_ok * gain_ok * time_ok * preamp_tail_ok * comparator_reach_ok * (comparator_total gt 0) * (comparator_total lt 1e300)
if decision_ok
  let preamp_noise_mv = sqrt(preamp_total) / preamp_gain * 1000
  let comparator_noise_mv = sqrt(comparator_total) / preamp_gain * 1000
  let decision_noise_mv = sqrt(preamp_noise_mv^2 + comparator_noise_mv^2)
  print decision_noise_mv preamp_noise_mv comparator_noise_mv noise_bandwidth_hz preamp_gain
else
  echo "error: a noise plot, the gain or the strobe's times are missing or not numbers, the gain is not positive, a sweep stops short, or the comparator is not at balance in its integration, so no decision_noise_mv is given"
end
