Sevlume reference tracking: time constants of VF and the tail gate after a 10 mV offset, switch open

* include
.include ../ip/sevlume_top.spice

* options
* gmin well below the pseudo-resistors' conductance (about 0.2 nS on VF), so that what
* returns VF to VREFDAC is the filter and not the simulator
.option gmin=1e-15 method=gear itl1=1000

* parameters
* code for a 1.0 V drop from the nominal DAC law, rounded to half units
.param rsens=1000
.param units={1.0/rsens/10/(75u/255) - 102}
.param rounded={floor(2*units + 0.5)/2}
.param code={floor(rounded)}
.param half={2*(rounded - floor(rounded))}
.param bit7={floor(code/128) - 2*floor(code/256)}
.param bit6={floor(code/64) - 2*floor(code/128)}
.param bit5={floor(code/32) - 2*floor(code/64)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit0={code - 2*floor(code/2)}

* force
vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
iref vdd iref 10u
vcal vcal_source 0 1.0
rcal vcal_source vcal 1k
vclk cmpclk_source 0 0
rclk cmpclk_source cmpclk 200
vc7 code7_source 0 {bit7*vdd18}
vc6 code6_source 0 {bit6*vdd18}
vc5 code5_source 0 {bit5*vdd18}
vc4 code4_source 0 {bit4*vdd18}
vc3 code3_source 0 {bit3*vdd18}
vc2 code2_source 0 {bit2*vdd18}
vc1 code1_source 0 {bit1*vdd18}
vc0 code0_source 0 {bit0*vdd18}
vhalf half_source 0 {half*vdd18}
rc7 code7_source code7 200
rc6 code6_source code6 200
rc5 code5_source code5 200
rc4 code4_source code4 200
rc3 code3_source code3 200
rc2 code2_source code2 200
rc1 code1_source code1 200
rc0 code0_source code0 200
rhalf half_source half 200
vrstsw rstsw_source 0 0
rrstsw rstsw_source rstsw 200

* charge steps: about 10 mV onto CF and onto the tail filter capacitor
* 1 pC on VF (CF 99 pF) and 0.2 pC on the tail gate (20 pF), both in the first microsecond
ivf 0 xtop.xcore.vf pwl(0 0 10n 1u 1u 1u 1.01u 0)
itail 0 xtop.xcore.xopamp.ntail pwl(0 0 10n 0.2u 1u 0.2u 1.01u 0)

* sensor: bench resistor with 20 pF
rsensor out 0 {rsens}
csensor out 0 20p

* DUT
xtop vdd vdd18 0 iref vcal out code0 code1 code2 code3 code4 code5 code6 code7 half rstsw cmpclk cmpout sevlume_top
cload cmpout 0 5f

* control
.control
save xtop.xcore.vf xtop.vrefdac xtop.xcore.xopamp.ntail xtop.xcore.nbias out
op
let i_ma = v(out) / @rsensor[resistance] * 1000
let vf_offset_op_mv = (v(xtop.xcore.vf) - v(xtop.vrefdac)) * 1000
let tail_offset_op_mv = (v(xtop.xcore.xopamp.ntail) - v(xtop.xcore.nbias)) * 1000
print i_ma vf_offset_op_mv tail_offset_op_mv
tran 1n 30 0 100m
let vf_offset = v(xtop.xcore.vf) - v(xtop.vrefdac) - op1.vf_offset_op_mv / 1000
let tail_offset = v(xtop.xcore.xopamp.ntail) - v(xtop.xcore.nbias) - op1.tail_offset_op_mv / 1000
meas tran vf_step find vf_offset at=2u
meas tran tail_step find tail_offset at=2u
let vf_mark = vf_step / exp(1)
let tail_mark = tail_step / exp(1)
meas tran t_vf when vf_offset=$&vf_mark fall=1 from=2u
meas tran t_tail when tail_offset=$&tail_mark fall=1 from=2u
let vf_step_mv = vf_step * 1000
let tail_step_mv = tail_step * 1000
let tau_vf_s = t_vf - 1u
let tau_tail_s = t_tail - 1u
let tau_s = max(tau_vf_s, tau_tail_s)
print vf_step_mv tail_step_mv tau_vf_s tau_tail_s tau_s
.endc
