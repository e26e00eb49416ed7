* Sevlume bench pins: code for rsens, rails, reference and logic pins

* code for a 1.0 V drop on rsens
* The nominal DAC law, rounded to half units: a fraction of 0.25 to 0.75 turns the half leg on,
* and 0.75 or more rounds up to the next code.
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

* rails
vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}

* reference current and target
iref vdd iref 10u
vcal vcal_source 0 1.0
rcal vcal_source vcal 1k

* code and half lines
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

* switch and strobe pins
* Each deck drives rstsw_source and cmpclk_source with its own levels and edges.
rrstsw rstsw_source rstsw 200
rcmpclk cmpclk_source cmpclk 200
