* Decision path input bound on the rail ramp: the highest preamp output from the ramp's start
* needs what input_bound.sp needs, with swept_wave the 5 V rail from 0 V to VDD
.include input_bound.sp
if bound_ok
  let ramp_max_v = bound_v
  print ramp_max_v
else
  echo "error: an output is missing or not a number, or the rail does not ramp from 0 V to VDD, so no ramp_max_v is given"
end
