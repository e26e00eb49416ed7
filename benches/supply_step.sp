Sevlume supply step after release: the trimmed drop must not follow the 5 V rail

* include
.include ../ip/sevlume_top.spice
.include top_wires.sp

* parameters
.param rsens=1000
.param trelease=20u
.param tstep=60u
.param vstep={vdd >= 5.45 ? -0.1 : 0.1}
.csparam tstep={tstep}

* force
.include top_pins.sp
vrstsw rstsw_source 0 dc 0 pwl(0 {vdd18} {trelease} {vdd18} {trelease+5n} 0)
vclk cmpclk_source 0 0

* the 5 V rail steps by 0.1 V after release (down at the top of its range)
vstep vdd_stepped vdd pwl(0 0 {tstep} 0 {tstep+1u} {vstep})

* sensor: bench resistor with 20 pF
rsensor out 0 {rsens}
csensor out 0 20p

* DUT
xtop vdd_stepped vdd18 0 iref vcal out code0 code1 code2 code3 code4 code5 code6 code7 half rstsw cmpclk cmpout open short sevlume_top
cload cmpout 0 5f
cload_open open 0 5f
cload_short short 0 5f

* control
.control
set num_threads=1
save out
tran 10n 160u 0 50n
let vr_wave = v(out)
.include measure/step.sp
let i_ma = vr_before / @rsensor[resistance] * 1000
print i_ma
.endc
