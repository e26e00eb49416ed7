Sevlume clean release: current drift after the reset switch opens, and the held VF

* include
.include ../ip/sevlume_top.spice

* parameters
.param rsens=1000
.param trelease=60u

* force
.include top_pins.sp
vrstsw rstsw_source 0 dc 0 pwl(0 {vdd18} {trelease} {vdd18} {trelease+5n} 0)
vclk cmpclk_source 0 0

* sensor: bench resistor with 20 pF
rsensor out 0 {rsens}
csensor out 0 20p

* DUT
xtop vdd vdd18 0 iref vcal out code0 code1 code2 code3 code4 code5 code6 code7 half rstsw cmpclk cmpout sevlume_top
cload cmpout 0 5f

* control
.control
save out rstsw xtop.vrefdac xtop.xcore.vf
tran 10n 170u 0 50n
meas tran vr_release find v(out) at=59.9u
meas tran vr_after find v(out) at=160u
let drift_pct = abs(vr_after / vr_release - 1) * 100
let i_ma = vr_release / @rsensor[resistance] * 1000
print drift_pct i_ma

* hold error: operating point with the switch held open
delete all
op
let hold_error_mv = abs(v(xtop.xcore.vf) - v(xtop.vrefdac)) * 1000
let code = floor((v(code7)*128 + v(code6)*64 + v(code5)*32 + v(code4)*16 + v(code3)*8 + v(code2)*4 + v(code1)*2 + v(code0)) / v(vdd18) + 0.5)
let half_on = floor(v(half) / v(vdd18) + 0.5)
print hold_error_mv code half_on
.endc
