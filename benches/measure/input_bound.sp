* Input bound: the highest of four output waves, with checks on the sweep or ramp under them
* needs, in the current plot, swept_wave (the swept input or the ramped rail, which must run
* from 0 V to rail_level), rail_level, and the outputs out_a, out_b, out_c and out_d
let bound_ok = 0
let bound_v = log(0) - log(0)
* Each check is one statement that starts from 0: a let that fails on a missing wave keeps the
* value it had, so a check built up over several lines would pass on what the first line found.
let finite_ok = 0
let reach_ok = 0
let finite_ok = vecmin((out_a gt -1e300) * (out_a lt 1e300) * (out_b gt -1e300) * (out_b lt 1e300)) * vecmin((out_c gt -1e300) * (out_c lt 1e300) * (out_d gt -1e300) * (out_d lt 1e300)) * vecmin((swept_wave gt -1e300) * (swept_wave lt 1e300))
let reach_ok = (swept_wave[0] le 0.01) * (vecmax(swept_wave) ge rail_level - 0.01) * (rail_level gt 0)
let bound_v = vecmax(out_a)
if vecmax(out_b) > bound_v
  let bound_v = vecmax(out_b)
end
if vecmax(out_c) > bound_v
  let bound_v = vecmax(out_c)
end
if vecmax(out_d) > bound_v
  let bound_v = vecmax(out_d)
end
let bound_ok = finite_ok * reach_ok
