Sevlume sensor monitor in dropout: VSD at which OPEN rises as OUT ramps up past VS

* include
.include ../ip/sevlume_top.spice
.include top_wires.sp

* options
.option itl1=1000

* parameters
.param rsens=1000

* force
.include top_pins.sp
vrstsw rstsw_source 0 0
vclk cmpclk_source 0 0

* sensor node forced
* From the healthy 1.0 V drop up to VDD in 1 ms, slow as in the headroom bench, so the loop is
* settled at every point until it drops out. 10 Ohm and 20 pF stand for the sensor's lead.
vout out_source 0 pwl(0 1.0 50u 1.0 1050u {vdd})
rout out_source out 10
cout out 0 20p

* DUT
xtop vdd vdd18 0 iref vcal out code0 code1 code2 code3 code4 code5 code6 code7 half rstsw cmpclk cmpout open short sevlume_top
cload cmpout 0 5f
cload_open open 0 5f
cload_short short 0 5f

* control
.control
set num_threads=1
save out vdd18 open vout#branch xtop.xcore.vs
tran 0.5u 1050u 0 1u
let logic_rail = v(vdd18)[0]
let vsd_wave = v(xtop.xcore.vs) - v(out)
let i_wave = i(vout) * 1000
let open_wave = v(open)
let thealthy = 40u
.include measure/dropout.sp
.endc
