Calibration run of known events: reset at 12 us, first strobe at 90 us, release at 300 us

* parameters
.param tclk=10u
.param tstop=500u
.param rsens=2000
.param garble=0
.csparam tclk={tclk}
.csparam tstop={tstop}
.csparam rsens={rsens}
.csparam garble={garble}

* logic: reset, strobes every period from 90 us, switch that falls at 150 us and, last, at 300 us
vdd18 vdd18 0 1.8
vrst rst_n 0 pwl(0 0 12u 0 12.002u 1.8)
vclk cmpclk 0 pulse(0 1.8 90u 2n 2n 5u 10u)
vsw rstsw 0 pwl(0 1.8 150u 1.8 150.002u 0 200u 0 200.002u 1.8 300u 1.8 300.002u 0)

* code 68 with the half leg on
vc7 code7 0 0
vc6 code6 0 1.8
vc5 code5 0 0
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 1.8
vc1 code1 0 0
vc0 code0 0 0
vhalf half 0 1.8

* drop: start-up peak 1.6 V at 20 us, 1.05 V until the first strobe and 1.3 V after it, 2 V after
* the first trial, 1.012 V 100 us after the last release and 1.2 V after that
vout out 0 pwl(0 0 20u 1.6 40u 1.05 89.5u 1.05 90.5u 1.3 95u 1.3 110u 2.0 130u 1.0 350u 1.0 380u 1.012 420u 1.012 450u 1.2)

* filter: VF 3 mV above VREFDAC at release
vvf vf 0 pwl(0 1.5 290u 1.5 300u 1.503 500u 1.503)
vvrefdac vrefdac 0 1.5

.control
set num_threads=1
set rndseed=1
tran 20n $&tstop 0 100n
let vr_wave = v(out)
let vf_wave = v(vf)
let vrefdac_wave = v(vrefdac)
if garble = 1
  let vf_wave = vf_wave + log(0) - log(0)
end
let rs_ohm = rsens
.include ../../benches/measure/calib.sp
.endc
.end
