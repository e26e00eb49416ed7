Three RC nodes of known time constant, charged for 1 us

* parameters
.param tau_vf=2
.param tau_tail=1
.param tau_sink=0.5
.param step_sign=1
.param garble=0
.csparam garble={garble}

* options
.option gmin=1e-15 method=gear

* charge steps: 10 mV, 5 mV and 2 mV on 1 nF
ivf 0 vf pwl(0 0 10n {10u*step_sign} 1u {10u*step_sign} 1.01u 0)
itail 0 tail pwl(0 0 10n {5u*step_sign} 1u {5u*step_sign} 1.01u 0)
isink 0 sink pwl(0 0 10n {2u*step_sign} 1u {2u*step_sign} 1.01u 0)
cvf vf 0 1n
ctail tail 0 1n
csink sink 0 1n
rvf vf 0 {tau_vf/1n}
rtail tail 0 {tau_tail/1n}
rsink sink 0 {tau_sink/1n}

.control
set num_threads=1
set rndseed=1
tran 1n 30 0 100m
let vf_offset = v(vf)
let tail_offset = v(tail)
if garble = 1
  let sink_offset = v(nowhere)
else
  let sink_offset = v(sink)
end
if garble = 2
  let tail_offset = tail_offset + log(0) - log(0)
end
.include ../../benches/measure/track.sp
.endc
.end
