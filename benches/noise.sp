Sevlume quiet bias: output current noise at 10 kHz, switch open, noiseless sensor

* include
.include ../ip/sevlume_top.spice

* options
* The operating point needs gmin stepping (VF hangs on the pseudo-resistor), and more
* Newton iterations keep .noise from giving up on its own operating point.
.option itl1=1000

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
iref vdd iref dc 10u ac 1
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

* sensor: noiseless bench resistor with 20 pF
rsensor out 0 {rsens} noisy=0
csensor out 0 20p

* DUT
xtop vdd vdd18 0 iref vcal out code0 code1 code2 code3 code4 code5 code6 code7 half rstsw cmpclk cmpout sevlume_top
cload cmpout 0 5f

* control
.control
op
let rs_ohm = @rsensor[resistance]
let i_ma = v(out) / rs_ohm * 1000
let i_target_ma = 1 / rs_ohm * 1000
let i_error_pct = abs(i_ma / i_target_ma - 1) * 100
let zs = rs_ohm / sqrt(1 + (2 * pi * 10e3 * rs_ohm * 20e-12)^2)
print i_ma i_error_pct
noise v(out) iref lin 2 10e3 10.01e3 1
setplot noise1
let in_pa = onoise_spectrum[0] / op1.zs * 1e12
if op1.i_error_pct > 1
  echo "error: the bench ran more than 1% away from 1.0 V/rsens, so no in_pa is given"
else
  print in_pa
end
.endc
