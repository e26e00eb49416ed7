* Comparator integration: the time T from DP and DN leaving the rail to XP and XN doing so, 50 mV
* below it after the strobe, the levels of DP and DN in its middle and at its end, and of CLKI
* needs, in the tran plot, precharge_wave and latch_wave (common modes of DP and DN, and of XP
* and XN), clock_wave (CLKI), rail_level and strobe_time

let missing = log(0) - log(0)
let departure = rail_level - 0.05
let t_precharge = missing
let t_latch = missing
meas tran t_precharge when precharge_wave=$&departure fall=1 td=$&strobe_time
meas tran t_latch when latch_wave=$&departure fall=1 td=$&strobe_time
let integration_s = t_latch - t_precharge

* Each check is one statement that starts from 0: a let that fails on a missing wave keeps the
* value it had.
let order_ok = 0
let order_ok = (rail_level gt 0.5) * (t_precharge ge strobe_time) * (integration_s gt 0) * (integration_s lt 1e300)
let t_middle = (t_precharge + t_latch) / 2
let clock_mid_v = missing
let precharge_mid_v = missing
let precharge_end_v = missing
if order_ok
  meas tran clock_mid_v find clock_wave at=$&t_middle
  meas tran precharge_mid_v find precharge_wave at=$&t_middle
  meas tran precharge_end_v find precharge_wave at=$&t_latch
end
let time_ok = 0
let time_ok = order_ok * (clock_mid_v gt 0) * (clock_mid_v lt rail_level) * (precharge_end_v gt 0) * (precharge_mid_v gt precharge_end_v) * (precharge_mid_v lt departure)
if time_ok
  let integration_ns = integration_s * 1e9
  print integration_ns clock_mid_v precharge_mid_v precharge_end_v
else
  echo "error: DP and DN or XP and XN do not leave the rail after the strobe, or in the wrong order, or CLKI is missing, so no integration time is given"
end
