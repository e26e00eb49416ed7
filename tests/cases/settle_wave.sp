Known drop waves for the settling time, ramp ending at 10 us

* parameters
.param garble=0
.csparam garble={garble}

* drop: a piecewise-linear wave that each case replaces
vwave out 0 pwl(0 0 10u 0 20u 1.05 30u 1.0 150u 1.0)

.control
set num_threads=1
set rndseed=1
tran 10n 150u 0 50n
let vr_wave = v(out)
if garble = 1
  let vr_wave[1000] = log(0) - log(0)
end
.include ../../benches/measure/settle.sp
.endc
.end
