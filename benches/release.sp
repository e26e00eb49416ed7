Sevlume clean release: current drift after the reset switch opens, and the held VF

* include
.include ../ip/sevlume_top.spice
.include top_wires.sp

* parameters
.param rsens=1000
.param trelease=60u
.csparam trelease={trelease}

* force
.include top_pins.sp
vrstsw rstsw_source 0 dc 0 pwl(0 {vdd18} {trelease} {vdd18} {trelease+5n} 0)
vclk cmpclk_source 0 0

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
save out rstsw xtop.vrefdac xtop.xcore.vf
tran 10n 170u 0 50n
let vr_wave = v(out)
.include measure/drift.sp
let i_ma = vr_release / @rsensor[resistance] * 1000
print i_ma

* hold error: operating point with the switch held open
delete all
op
let vf_held = v(xtop.xcore.vf)
let vrefdac_held = v(xtop.vrefdac)
.include measure/hold.sp
.endc
