Sevlume quiet bias: output current noise at 10 kHz, switch open, noiseless sensor

* include
.include ../ip/sevlume_top.spice
.include top_wires.sp

* options
* More Newton iterations keep .noise from giving up on its own operating point.
.option itl1=1000

* parameters
.param rsens=1000

* force
.include top_pins.sp
vrstsw rstsw_source 0 0
vclk cmpclk_source 0 0

* sensor: noiseless bench resistor with 20 pF
rsensor out 0 {rsens} noisy=0
csensor out 0 20p

* DUT
xtop vdd vdd18 0 iref vcal out code0 code1 code2 code3 code4 code5 code6 code7 half rstsw cmpclk cmpout open short sevlume_top
cload cmpout 0 5f
cload_open open 0 5f
cload_short short 0 5f

* control
.control
set num_threads=1
alter @iref[acmag] = 1
op
let rs_ohm = @rsensor[resistance]
.include measure/bias.sp
noise v(out) iref lin 2 10e3 10.01e3 1
setplot noise1
let rs_ohm = op1.rs_ohm
let bias_error_pct = op1.i_error_pct
.include measure/noise.sp
.endc
