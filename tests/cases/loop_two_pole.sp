Unity-feedback follower around a known two-pole loop gain

* parameters
* The loop gain is a0 / ((1 + s/w1)(1 + s/w2)) plus an optional band-pass path of gain ghp
* from fhp to ftop, which brings |T| back above 0 dB far past the first crossing.
.param a0=1e4
.param f1=100
.param f2=1e6
.param ghp=0
.param fhp=100e6
.param ftop=1e15
.param bias_error=0
.param garble=0
.csparam bias_error={bias_error}
.csparam garble={garble}

* drive into VF
vin vf 0 dc 0 ac 1

* error and the two poles
eerror error 0 vf vs 1
gfirst 0 first error 0 {a0/1k}
rfirst first 0 1k
cfirst first 0 {1/(6.283185307179586*f1*1k)}
esecond second_in 0 first 0 1
rsecond second_in second 1k
csecond second 0 {1/(6.283185307179586*f2*1k)}

* band-pass path
epass pass_in 0 error 0 {ghp}
cpass pass_in pass {1/(6.283185307179586*fhp*1k)}
rpass pass 0 1k
etop top_in 0 pass 0 1
rtop top_in top 1k
ctop top 0 {1/(6.283185307179586*ftop*1k)}

* follower output
bsum vs 0 v = v(second) + v(top)

.control
set num_threads=1
set rndseed=1
ac dec 40 1e3 1e9
let follower_in = v(vf)
* garble 1 reads a node that is not there, as a renamed net would
if garble = 1
  let follower_out = v(nowhere)
else
  let follower_out = v(vs)
end
if garble = 2
  let follower_out[150] = log(0) - log(0)
end
let bias_error_pct = bias_error
if garble = 3
  let bias_error_pct = log(0) - log(0)
end
.include ../../benches/measure/loop.sp
.endc
.end
