* Decision path input bound over a sweep of the sensor input: the higher preamp output
* needs what input_bound.sp needs, with swept_wave the sensor input from 0 V to VDD
.include input_bound.sp
if bound_ok
  let input_max_v = bound_v
  print input_max_v
else
  echo "error: an output is missing or not a number, or the sweep does not run from 0 V to VDD, so no input_max_v is given"
end
