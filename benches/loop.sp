Sevlume current loop: phase margin from the follower response VS/VF, switch open

* include
.include ../ip/sevlume_top.spice
.include top_wires.sp

* options
.option itl1=1000

* parameters
.param rsens=1000
* calibrating 1 closes the switch and the bias bypasses, as during a search
.param calibrating=0

* force: released state
.include top_pins.sp
vrstsw rstsw_source 0 {calibrating*vdd18}
vclk cmpclk_source 0 0

* sensor: bench resistor with 20 pF
rsensor out 0 {rsens}
csensor out 0 20p

* AC drive into the filtered reference
* The core has no port into its loop, so the test current goes into VF. The loop is a unity-feedback
* follower, so its gain is T = H/(1 - H) with H = VS/VF. The open switch matters: closed, it also
* turns on the tail bypass and hides a drifted tail bias.
* T computed this way rises back through 0 dB at 40 to 84 MHz, where VF reaches VS directly through
* the pair's gate capacitance; it is not a second loop crossing, and pm_deg takes the first one.
iinject 0 xtop.xcore.vf dc 0 ac 1u

* DUT
xtop vdd vdd18 0 iref vcal out code0 code1 code2 code3 code4 code5 code6 code7 half rstsw cmpclk cmpout open short sevlume_top
cload cmpout 0 5f
cload_open open 0 5f
cload_short short 0 5f

* control
.control
set num_threads=1
op
let rs_ohm = @rsensor[resistance]
.include measure/bias.sp
ac dec 40 1e3 1e9
let follower_in = v(xtop.xcore.vf)
let follower_out = v(xtop.xcore.vs)
let bias_error_pct = op1.i_error_pct
.include measure/loop.sp
.endc
