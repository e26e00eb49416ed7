Sevlume reference tracking: time constants of VF and the op-amp's filtered bias gates after a 10 mV offset, switch open

* include
.include ../ip/sevlume_top.spice
.include top_wires.sp

* options
* gmin well below the pseudo-resistor's conductance (about 0.4 nS on VF), so that what
* returns VF to VREFDAC is the filter and not the simulator
.option gmin=1e-15 method=gear itl1=1000

* parameters
* step_sign -1 takes VF below VREFDAC, where the string's far end saturates and the return is slower
.param rsens=1000
.param step_sign=1

* force
.include top_pins.sp
vrstsw rstsw_source 0 0
vclk cmpclk_source 0 0

* charge steps, in the first microsecond
* 2 pC on VF (CF 200 pF), 0.2 pC on the tail gate (about 40 pF of gate) and 0.1 pC on the sink gate (7 pF)
ivf 0 xtop.xcore.vf pwl(0 0 10n {2u*step_sign} 1u {2u*step_sign} 1.01u 0)
itail 0 xtop.xcore.ntail pwl(0 0 10n {0.2u*step_sign} 1u {0.2u*step_sign} 1.01u 0)
isink 0 xtop.xcore.nsink pwl(0 0 10n {0.1u*step_sign} 1u {0.1u*step_sign} 1.01u 0)

* sensor: bench resistor with 20 pF
rsensor out 0 {rsens}
csensor out 0 20p

* DUT
xtop vdd vdd18 0 iref vcal out code0 code1 code2 code3 code4 code5 code6 code7 half rstsw cmpclk cmpout open short sevlume_top
cload cmpout 0 5f
cload_open open 0 5f
cload_short short 0 5f

* control
.control
set num_threads=1
save xtop.xcore.vf xtop.vrefdac xtop.xcore.ntail xtop.xcore.nsink xtop.xcore.nbias out
op
let i_ma = v(out) / @rsensor[resistance] * 1000
let vf_offset_op_mv = (v(xtop.xcore.vf) - v(xtop.vrefdac)) * 1000
let tail_offset_op_mv = (v(xtop.xcore.ntail) - v(xtop.xcore.nbias)) * 1000
let sink_offset_op_mv = (v(xtop.xcore.nsink) - v(xtop.xcore.nbias)) * 1000
print i_ma vf_offset_op_mv tail_offset_op_mv sink_offset_op_mv
tran 1n 30 0 100m
let vf_offset = v(xtop.xcore.vf) - v(xtop.vrefdac) - op1.vf_offset_op_mv / 1000
let tail_offset = v(xtop.xcore.ntail) - v(xtop.xcore.nbias) - op1.tail_offset_op_mv / 1000
let sink_offset = v(xtop.xcore.nsink) - v(xtop.xcore.nbias) - op1.sink_offset_op_mv / 1000
.include measure/track.sp
.endc
