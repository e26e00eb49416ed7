Held VF, VREFDAC and logic pins at known levels

* parameters
.param vf=1.2345
.param vrefdac=1.2340
.param logic=1.62
.param code=181
.param half=1
.param half_level=1
.param bit7={floor(code/128) - 2*floor(code/256)}
.param bit6={floor(code/64) - 2*floor(code/128)}
.param bit5={floor(code/32) - 2*floor(code/64)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit0={code - 2*floor(code/2)}

* held nodes
vvf vf 0 {vf}
vvrefdac vrefdac 0 {vrefdac}

* pins
vdd18 vdd18 0 {logic}
vc7 code7 0 {bit7*logic}
vc6 code6 0 {bit6*logic}
vc5 code5 0 {bit5*logic}
vc4 code4 0 {bit4*logic}
vc3 code3 0 {bit3*logic}
vc2 code2 0 {bit2*logic}
vc1 code1 0 {bit1*logic}
vc0 code0 0 {bit0*logic}
vhalf half 0 {half*half_level*logic}

.control
set num_threads=1
set rndseed=1
op
let vf_held = v(vf)
let vrefdac_held = v(vrefdac)
.include ../../benches/measure/hold.sp
.endc
.end
