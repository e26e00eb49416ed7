Sevlume supply step after release: the trimmed drop must not follow the 5 V rail

* include
.include ../ip/sevlume_top.spice

* parameters
.param rsens=1000
.param units={1.0/rsens/10/(75u/255) - 102}
.param code={floor(units)}
.param half={units - floor(units) >= 0.25 ? 1 : 0}
.param bit7={floor(code/128) - 2*floor(code/256)}
.param bit6={floor(code/64) - 2*floor(code/128)}
.param bit5={floor(code/32) - 2*floor(code/64)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit0={code - 2*floor(code/2)}
.param trelease=20u
.param tstep=60u
.param vstep={vdd >= 5.45 ? -0.1 : 0.1}

* force: the 5 V rail steps by 0.1 V after release (down at the top of its range)
vdd vdd 0 pwl(0 {vdd} {tstep} {vdd} {tstep+1u} {vdd+vstep})
vdd18 vdd18 0 {vdd18}
iref vdd iref 10u
vcal vcal_source 0 1.0
rcal vcal_source vcal 1k
vclk cmpclk_source 0 0
vc7 code7_source 0 {bit7*vdd18}
vc6 code6_source 0 {bit6*vdd18}
vc5 code5_source 0 {bit5*vdd18}
vc4 code4_source 0 {bit4*vdd18}
vc3 code3_source 0 {bit3*vdd18}
vc2 code2_source 0 {bit2*vdd18}
vc1 code1_source 0 {bit1*vdd18}
vc0 code0_source 0 {bit0*vdd18}
vhalf half_source 0 {half*vdd18}
rcmpclk cmpclk_source cmpclk 200
rcode7 code7_source code7 200
rcode6 code6_source code6 200
rcode5 code5_source code5 200
rcode4 code4_source code4 200
rcode3 code3_source code3 200
rcode2 code2_source code2 200
rcode1 code1_source code1 200
rcode0 code0_source code0 200
rhalf half_source half 200
vrstsw rstsw_source 0 dc 0 pwl(0 {vdd18} {trelease} {vdd18} {trelease+5n} 0)
rrstsw rstsw_source rstsw 200

* sensor: bench resistor with 20 pF
rsensor out 0 {rsens}
csensor out 0 20p

* DUT
xtop vdd vdd18 0 iref vcal out code0 code1 code2 code3 code4 code5 code6 code7 half rstsw cmpclk cmpout sevlume_top
cload cmpout 0 5f

* control
.control
save out
tran 10n 160u 0 50n
meas tran vr_before find v(out) at=59u
meas tran vr_after find v(out) at=160u
let vr_shift_mv = abs(vr_after - vr_before) * 1000
let i_ma = vr_before / @rsensor[resistance] * 1000
print vr_shift_mv i_ma
.endc
