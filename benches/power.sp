Sevlume power at 1.0 mA after release, comparator clocked as during a search

* include
.include ../ip/sevlume_top.spice

* parameters
.param rsens=1000

* force: switch open, comparator clocked at 100 kHz
.include top_pins.sp
vrstsw rstsw_source 0 0
vclk cmpclk_source 0 pulse(0 {vdd18} 5u 2n 2n 5u 10u)

* sensor: bench resistor with 20 pF
rsensor out 0 {rsens}
csensor out 0 20p

* DUT
xtop vdd vdd18 0 iref vcal out code0 code1 code2 code3 code4 code5 code6 code7 half rstsw cmpclk cmpout sevlume_top
cload cmpout 0 5f

* control
.control
save vdd vdd18 out vdd#branch vdd18#branch
tran 10n 60u 0 50n
let p5_wave = -v(vdd) * i(vdd)
let p18_wave = -v(vdd18) * i(vdd18)
meas tran p5 avg p5_wave from=20u to=60u
meas tran p18 avg p18_wave from=20u to=60u
meas tran vr avg v(out) from=20u to=60u
let rs_ohm = @rsensor[resistance]
let p_sensor_share = v(vdd)[0] * vr / rs_ohm
let total_mw = (p5 + p18 - p_sensor_share) * 1000
let i_ma = vr / rs_ohm * 1000
print total_mw i_ma
.endc
