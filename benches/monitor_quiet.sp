Sevlume sensor monitor on a trimmed part: flags after the sensor steps to 0.7 or 1.25 times

* include
.include ../ip/sevlume_top.spice
.include top_wires.sp

* parameters
.param rsens=1000
.param sensor_scale=1.25
.param trelease=60u
.param tstep=160u
.csparam tstep={tstep}

* force
.include top_pins.sp
vrstsw rstsw_source 0 dc 0 pwl(0 {vdd18} {trelease} {vdd18} {trelease+5n} 0)
vclk cmpclk_source 0 0

* sensor: bench resistor with 20 pF, its value stepped in 1 us, 100 us after release
* A drifting TMR bridge, as temperature or field angle moves it after trim.
vscale scale 0 pwl(0 1 {tstep} 1 {tstep+1u} {sensor_scale})
bsensor out 0 i = v(out) / ({rsens} * v(scale))
csensor out 0 20p

* DUT
xtop vdd vdd18 0 iref vcal out code0 code1 code2 code3 code4 code5 code6 code7 half rstsw cmpclk cmpout open short sevlume_top
cload cmpout 0 5f
cload_open open 0 5f
cload_short short 0 5f

* control
.control
set num_threads=1
save out vdd18 open short
tran 10n 300u 0 50n
let logic_rail = v(vdd18)[0]
let open_wave = v(open)
let short_wave = v(short)
.include measure/step_flags.sp
let vr_after = v(out)[length(v(out)) - 1]
print vr_after
.endc
