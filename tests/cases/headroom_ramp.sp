Known current against VSD, OUT ramped as in the headroom bench

* parameters
* The current is 1 mA times (1 + deviation), where the deviation is set by vsd and the
* case's expression.
.param vs=2.0
.param tmax=1u
.param garble=0
.csparam tmax={tmax}
.csparam garble={garble}

* options
* The default reltol lets a converged current sit 0.1% off its expression at a sharp corner.
.option reltol=1e-6

* forced nodes
vvs vs 0 {vs}
vout out 0 pwl(0 0 50u 0 1050u 3.3)

* source: each case replaces its current
bsource vs out i = 1m

.control
set num_threads=1
set rndseed=1
tran 0.5u 1050u 50u $&tmax
let i_ma = i(vout) * 1000
let vsd = v(vs) - v(out)
if garble = 1
  let i_ma[300] = log(0) - log(0)
end
.include ../../benches/measure/headroom.sp
.endc
.end
