Sevlume bias current noise spectrum, switch open, noiseless sensor, for the datasheet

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
let i_ma = v(out) / rs_ohm * 1000
print i_ma
noise v(out) iref dec 10 100 1e6
setplot noise1
* current noise is the output voltage noise over |Rs || 20 pF|
let magnitude = op1.rs_ohm / sqrt(1 + (2 * pi * frequency * op1.rs_ohm * 20e-12)^2)
let in_pa = onoise_spectrum / magnitude * 1e12
wrdata noise_spectrum.txt in_pa
.endc
