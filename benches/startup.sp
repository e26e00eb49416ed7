Sevlume start-up: bias current settling after both rails ramp, switch closed as in reset

* include
.include ../ip/sevlume_top.spice
.include top_wires.sp

* parameters
.param tramp=10u

* force: rails ramp together, logic held in reset (code 0, switch closed)
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vdd18 vdd18 0 pwl(0 0 {tramp} {vdd18})
iref vdd iref 10u
vcal vcal_source 0 pwl(0 0 {tramp} 1.0)
rcal vcal_source vcal 1k
rclk cmpclk 0 1k
rc7 code7 0 200
rc6 code6 0 200
rc5 code5 0 200
rc4 code4 0 200
rc3 code3 0 200
rc2 code2 0 200
rc1 code1 0 200
rc0 code0 0 200
rhalf half 0 200
rrstsw rstsw vdd18 200

* sensor: mid-range 2 kOhm bench resistor with 20 pF
rsensor out 0 2k
csensor out 0 20p

* DUT
xtop vdd vdd18 0 iref vcal out code0 code1 code2 code3 code4 code5 code6 code7 half rstsw cmpclk cmpout open short sevlume_top
cload cmpout 0 5f
cload_open open 0 5f
cload_short short 0 5f

* control
.control
set num_threads=1
save out
tran 10n 150u 0 50n
let vr_wave = v(out)
.include measure/settle.sp
let i_ma = vr_final / 2k * 1000
print i_ma
.endc
