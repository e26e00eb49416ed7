Sevlume current loop: phase margin from the follower response VS/VF, switch open

* include
.include ../ip/sevlume_top.spice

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
xtop vdd vdd18 0 iref vcal out code0 code1 code2 code3 code4 code5 code6 code7 half rstsw cmpclk cmpout sevlume_top
cload cmpout 0 5f

* control
.control
op
let rs_ohm = @rsensor[resistance]
let i_ma = v(out) / rs_ohm * 1000
let i_target_ma = 1 / rs_ohm * 1000
let i_error_pct = abs(i_ma / i_target_ma - 1) * 100
print i_ma i_error_pct
ac dec 40 1e3 1e9
let h = v(xtop.xcore.vs) / v(xtop.xcore.vf)
let t = h / (1 - h)
let t_db = db(t)
let t_phase = 180 / pi * cph(t)
meas ac t_10k_db find t_db at=10e3
meas ac f_unity when t_db=0 fall=1
meas ac phase_unity find t_phase when t_db=0 fall=1
let pm_deg = 180 + phase_unity
if op1.i_error_pct > 1
  echo "error: the bench ran more than 1% away from 1.0 V/rsens, so no pm_deg is given"
else
  print f_unity t_10k_db pm_deg
end
.endc
