Sevlume power at 1.0 mA after release, comparator clocked as during a search

* include
.include ../ip/sevlume_top.spice
.include top_wires.sp

* parameters
.param rsens=1000

* force: switch open, comparator clocked at 100 kHz
.include top_pins.sp
vrstsw rstsw_source 0 0
vclk cmpclk_source 0 pulse(0 {vdd18} 5u 2n 2n 5u 10u)

* sensor: bench resistor with 20 pF
rsensor out 0 {rsens}
csensor out 0 20p

* DUT
xtop vdd vdd18 0 iref vcal out code0 code1 code2 code3 code4 code5 code6 code7 half rstsw cmpclk cmpout open short sevlume_top
cload cmpout 0 5f
cload_open open 0 5f
cload_short short 0 5f

* control
.control
set num_threads=1
save vdd vdd18 out vdd#branch vdd18#branch
tran 10n 60u 0 50n
let rs_ohm = @rsensor[resistance]
.include measure/power.sp
.endc
