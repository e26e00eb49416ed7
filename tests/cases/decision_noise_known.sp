Known decision noise: a noisy R into C behind a gain, a noisy series R, and a strobe of known times

* parameters
.param gain=10
.param rpre=10k
.param cpre=0.1p
.param rnoise=50k
.param rsrc=18k
.param cgate=100f
.param t_dp=25n
.param t_x=27n
.param dp_level=1.5
.param xn_level=0.9
.param fstop_pre=10g
.param fstop_comp=10g
.param garble=0
.csparam dp_level={dp_level}
.csparam xn_level={xn_level}
.csparam fstop_pre={fstop_pre}
.csparam fstop_comp={fstop_comp}
.csparam garble={garble}

* preamp: a noiseless gain into a noisy R onto C, kT/C at the output
vtrial trial 0 dc 0 ac 1
epre amp 0 trial 0 {gain}
rpre amp outp {rpre}
cpre outp 0 {cpre}

* comparator: its source through a noiseless R onto the gate's C, then a noisy R that carries no
* current, so 4kTR at the gate whatever the source's pole
vcompin compin 0 dc 0 ac 1
rsrc compin gate {rsrc} noisy=0
cgate gate 0 {cgate}
rnoise gate inside {rnoise}
ebuf dpdn 0 inside 0 1

* strobe at 20 ns: DP and DN 50 mV under the rail at t_dp, XP and XN at t_x, CLKI a ramp
vdd18 vdd18 0 1.8
vdp dp 0 pwl(0 1.8 {t_dp - 0.25n} 1.8 {t_dp + 4.75n} 0.8)
vx x 0 pwl(0 1.8 {t_x - 0.1n} 1.8 {t_x + 1.9n} 0.8)
vclki clki 0 pwl(0 0 20n 0 40n 1.8)

.control
set num_threads=1

tran 10p 40n
let precharge_wave = v(dp)
let latch_wave = v(x)
let clock_wave = v(clki)
let rail_level = v(vdd18)[0]
let strobe_time = 20e-9
.include ../../benches/measure/integration.sp
set strobe_plot = $curplot

dc vtrial -1m 1m 1m
let gain_in = v(trial)
let gain_out = v(outp)
set gain_plot = $curplot

* garble 2 leaves out the preamp's noise analysis, and 1 the comparator's, so their plots are missing
if garble <> 2
  noise v(outp) vtrial dec 50 1 $&fstop_pre
  setplot previous
  set preamp_plot = $curplot
end
if garble <> 1
  noise v(dpdn) vcompin dec 50 1 $&fstop_comp
  setplot previous
  set comparator_plot = $curplot
end
ac dec 50 1 $&fstop_comp
let gate_response = abs(v(gate))
set gate_plot = $curplot

setplot {$strobe_plot}
let preamp_frequency = {$preamp_plot}.frequency
let preamp_density = {$preamp_plot}.onoise_spectrum
let comparator_frequency = {$comparator_plot}.frequency
let comparator_density = {$comparator_plot}.inoise_spectrum
let comparator_gate_response = {$gate_plot}.gate_response
let gain_in = {$gain_plot}.gain_in
let gain_out = {$gain_plot}.gain_out
let comparator_dp = dp_level
let comparator_dn = dp_level
let comparator_xp = 0.9
let comparator_xn = xn_level
* garble 3 puts a NaN in the preamp's noise, 4 in the gain
if garble = 3
  let preamp_density[7] = log(0) - log(0)
end
if garble = 4
  let gain_out[2] = log(0) - log(0)
end
.include ../../benches/measure/decision_noise.sp
.endc
.end
