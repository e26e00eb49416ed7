Sevlume headroom: current change at 1.0 mA as VSD goes from 1.2 V to 0.4 V

* include
.include ../ip/sevlume_top.spice

* options
.option itl1=1000

* parameters
* code for 1.0 mA from the nominal DAC law, rounded to half units
.param rnominal=1000
.param units={1.0/rnominal/10/(75u/255) - 102}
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
iref vdd iref 10u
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
vrstsw rstsw_source 0 {vdd18}
rrstsw rstsw_source rstsw 200

* sensor node forced
* The reset switch is held closed: the DC result is the same as with it open (VF equals
* VREFDAC either way), and the sweep then converges without gmin stepping at every point.
vout out 0 1.0

* DUT
xtop vdd vdd18 0 iref vcal out code0 code1 code2 code3 code4 code5 code6 code7 half rstsw cmpclk cmpout sevlume_top
cload cmpout 0 5f

* control
.control
dc vout 0.3 3.3 0.01
let i_ma = i(vout) * 1000
let vsd = v(xtop.xcore.vs) - v(out)
meas dc i_12 find i_ma when vsd=1.2
meas dc i_04 find i_ma when vsd=0.4
let inside = (vsd ge 0.4) * (vsd le 1.2)
let deviation = abs(i_ma - i_12) / i_12 * 100 * inside
let delta_pct = vecmax(deviation)
let i_error_pct = abs(i_12 - 1) * 100
let points = mean(inside) * length(inside)
let i_ma = i_12
print i_ma i_04 points
if i_error_pct > 1
  echo "error: the bench ran more than 1% away from 1.0 mA, so no delta_pct is given"
else
  if points < 20
    echo "error: too few sweep points between VSD 0.4 and 1.2 V, so no delta_pct is given"
  else
    print delta_pct
  end
end
.endc
