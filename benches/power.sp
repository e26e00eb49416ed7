Sevlume power at 1.0 mA after release, comparator clocked as during a search

* include
.include ../ip/sevlume_top.spice

* parameters
.param rsens=1000

* force: code 238 for 1 kOhm, switch open
vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
iref vdd iref 10u
vcal vcal_source 0 1.0
rcal vcal_source vcal 1k
vclk clk_source 0 pulse(0 {vdd18} 5u 2n 2n 5u 10u)
rclk clk_source cmpclk 200
vc7 code7_source 0 {vdd18}
vc6 code6_source 0 {vdd18}
vc5 code5_source 0 {vdd18}
vc4 code4_source 0 0
vc3 code3_source 0 {vdd18}
vc2 code2_source 0 {vdd18}
vc1 code1_source 0 {vdd18}
vc0 code0_source 0 0
vhalf half_source 0 0
rcode7 code7_source code7 200
rcode6 code6_source code6 200
rcode5 code5_source code5 200
rcode4 code4_source code4 200
rcode3 code3_source code3 200
rcode2 code2_source code2 200
rcode1 code1_source code1 200
rcode0 code0_source code0 200
rhalf half_source half 200
vrstsw rstsw_source 0 0
rrstsw rstsw_source rstsw 200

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
let p_sensor_share = v(vdd)[0] * vr / 1000
let total_mw = (p5 + p18 - p_sensor_share) * 1000
let i_ma = vr / 1000 * 1000
print total_mw i_ma
.endc
