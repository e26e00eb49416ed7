Two-node loop of known gain, measured by current injection into each node in turn

* parameters
* Node a: ra, ca and a transconductance gma from node b, pulling a down as b rises. Node b: rb,
* cb and gmb from node a. Alone, T = gma ra gmb rb / ((1 + s ra ca)(1 + s rb cb)); cc couples
* the two nodes both ways, as a follower's gate capacitance does, and rz with cz is a nulling
* branch from node a to ground (cz 0 leaves it out).
.param a0=1e4
.param f1=10
.param f2=1e6
.param cc=0
.param rz=1
.param cz=0
.param garble=0
.csparam garble={garble}

* force: AC current into a, then into b
iinject_a 0 a dc 0 ac 1
iinject_b 0 b dc 0 ac 0

* node a
ra a 0 1k
ca a 0 {1/(6.283185307179586*f1*1k)}
ga a 0 b 0 {a0/1k}
rnull a null {rz}
cnull null 0 {cz}

* node b
rb b 0 1k
cb b 0 {1/(6.283185307179586*f2*1k)}
gb 0 b a 0 1m

* coupling
ccouple a b {cc}

.control
set num_threads=1
ac dec 20 1m 1g
let a_from_a = v(a)
let b_from_a = v(b)
set injection_plot = $curplot
alter @iinject_a[acmag] = 0
alter @iinject_b[acmag] = 1
ac dec 20 1m 1g
* garble 1 reads a node that is not there, as a renamed net would
if garble = 1
  let a_from_b = v(nowhere)
else
  let a_from_b = v(a)
end
let b_from_b = v(b)
* garble 2 puts a NaN before the crossing, garble 3 one after it
if garble = 2
  let b_from_b[150] = log(0) - log(0)
end
if garble = 3
  let b_from_b[230] = log(0) - log(0)
end
let a_from_a = {$injection_plot}.a_from_a
let b_from_a = {$injection_plot}.b_from_a
.include ../../benches/measure/node_loop.sp
.endc
.end
