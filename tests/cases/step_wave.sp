Known drop waves around a supply step at tstep

* parameters
.param tstep=60u
.param tstop=160u
.param garble=0
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam garble={garble}

* drop: a piecewise-linear wave that each case replaces
vwave out 0 pwl(0 1.0 60u 1.0 61u 1.005 160u 1.005)

.control
set num_threads=1
set rndseed=1
tran 10n $&tstop 0 50n
let vr_wave = v(out)
if garble = 1
  let vr_wave = vr_wave + log(0) - log(0)
end
.include ../../benches/measure/step.sp
.endc
.end
