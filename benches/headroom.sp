Sevlume headroom: current change at 1.0 mA as VSD goes from 1.2 V to 0.4 V

* include
.include ../ip/sevlume_top.spice
.include top_wires.sp

* options
.option itl1=1000

* parameters
* code for 1.0 mA
.param rsens=1000

* force
.include top_pins.sp
vrstsw rstsw_source 0 {vdd18}
vclk cmpclk_source 0 0

* sensor node forced
* A slow ramp rather than a DC sweep: on the extracted core every DC point needed gmin stepping
* (21 minutes at tt), while the ramp takes under a minute. At 3.3 V/ms the loop (about 3 MHz) is
* settled at every point, and the few nA of capacitive current on OUT are 1e-5 of the bias.
* The reset switch is held closed: the result is the same as with it open (VF equals VREFDAC
* either way).
vout out 0 pwl(0 0 50u 0 1050u 3.3)

* DUT
xtop vdd vdd18 0 iref vcal out code0 code1 code2 code3 code4 code5 code6 code7 half rstsw cmpclk cmpout open short sevlume_top
cload cmpout 0 5f
cload_open open 0 5f
cload_short short 0 5f

* control
.control
set num_threads=1
* The ramp starts at 0 V: with resistors high at 125 C and 4.5 V, VS is near 1.5 V, and a sweep
* from 0.3 V never reached VSD = 1.2 V.
tran 0.5u 1050u 50u 1u
let i_ma = i(vout) * 1000
let vsd = v(xtop.xcore.vs) - v(out)
.include measure/headroom.sp
.endc
