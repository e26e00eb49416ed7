Sevlume decision noise: preamp and comparator, input-referred, an estimate from .noise

* include
.include ../ip/sevlume_preamp.spice
.include ../ip/sevlume_comp.spice
.include ../ip/sevlume_dac.spice

* options
* the default solver: KLU breaks .noise
.option method=gear

* parameters
.param vcm=1.0

* force
VDD vdd 0 {vdd}
VDD18 vdd18 0 {vdd18}
IREF vdd iref 10u

* Bench resistors are noiseless: the sensor's and the platform's noise are not the decision path's.
* reference side, VCAL through the platform's 1 kOhm
VCAL cal 0 {vcm}
RCAL cal inn 1k noisy=0

* sensor side at balance through 1 kOhm with 20 pF; VTRIAL steps the gain and drives the noise analysis
VCM cm 0 {vcm}
VTRIAL trial cm dc 0 ac 1
RSRC trial inp 1k noisy=0
CSENS inp 0 20p

* clock: low in the operating point (precharge), one strobe at 20 ns in the transient
VCLK clksrc 0 pulse(0 {vdd18} 20n 1n 1n 200n 400n)
RCLK clksrc clkin 100
XCLKBUF clkin 0 0 vdd18 vdd18 clk sky130_fd_sc_hd__buf_2

* comparator held as in its integration: inputs at the preamp's output common mode through the
* preamp's 18 kOhm loads, noiseless, and its clock pin at the level that holds DP and DN where a
* strobe's integration passes them halfway, both set below; a kit buffer holds no level between
* its rails
VCMC cmc 0 0.9
VCOMPIN compin cmc dc 0 ac 1
RCP compin inpe 18k noisy=0
RCN cmc inne 18k noisy=0
VCLKE clke 0 0

* DUT: the DAC's preamp leg feeds IBPA, code 0
XDAC vdd vdd18 0 iref 0 0 0 0 0 0 0 0 0 vrefdac ibop ibpa ibmon sevlume_dac
RVREF vdd vrefdac 25k
RIBOP vdd ibop 100k
RIBMON vdd ibmon 1meg
CWIBPA ibpa 0 60f
XPRE vdd 0 inp inn outp outn ibpa sevlume_preamp
CWP outp 0 20f
CWN outn 0 20f
XCMP vdd18 0 outp outn clk cmpout sevlume_comp
XOUTBUF cmpout 0 0 vdd18 vdd18 cmpbuf sky130_fd_sc_hd__buf_2
CWIRE cmpbuf 0 10f
XCMPE vdd18 0 inpe inne clke cmpoute sevlume_comp
XOUTBUFE cmpoute 0 0 vdd18 vdd18 cmpbufe sky130_fd_sc_hd__buf_2
CWIREE cmpbufe 0 10f

* control
.control
set num_threads=1

* the preamp's output common mode onto the held comparator's inputs
op
let out_cm = (v(outp) + v(outn)) / 2
alter vcmc dc = $&out_cm

* one strobe from precharge, for the integration time and the levels of DP and DN in it
tran 5p 60n
let precharge_wave = (v(xcmp.dp) + v(xcmp.dn)) / 2
let latch_wave = (v(xcmp.xp) + v(xcmp.xn)) / 2
let clock_wave = v(xcmp.clki)
let rail_level = v(vdd18)[0]
let strobe_time = 20e-9
.include measure/integration.sp
set strobe_plot = $curplot

* In a strobe the charge on DP and DN holds them up; held, only the precharge devices can, so the
* clock stands lower than CLKI's mid-integration level and the pair runs on less current, with
* more noise. decision_noise.sp checks where DP and DN ended.
if time_ok
  dc vclke 0 $&rail_level 0.005
  let held_wave = (v(xcmpe.dp) + v(xcmpe.dn)) / 2
  let held_target = {$strobe_plot}.precharge_mid_v
  meas dc clock_hold_v when held_wave=$&held_target fall=1
  alter vclke dc = $&clock_hold_v
end

* the held comparator's operating point
op
let comparator_dp = v(xcmpe.dp)
let comparator_dn = v(xcmpe.dn)
let comparator_xp = v(xcmpe.xp)
let comparator_xn = v(xcmpe.xn)
set balance_plot = $curplot

* DC differential gain, 1 mV either side of balance
dc vtrial -1m 1m 1m
let gain_in = v(inp) - v(inn)
let gain_out = v(outp) - v(outn)
set gain_plot = $curplot

* The sweeps start at 1 Hz: noise slower than a search (about 1 kHz) acts within it as offset, so
* counting it down to 1 Hz errs high.
* preamp output noise, the comparator on its outputs precharged
noise v(outp,outn) vtrial dec 50 1 10g
setplot previous
set preamp_plot = $curplot

* comparator noise from its source to DP and DN
noise v(xcmpe.dp,xcmpe.dn) vcompin dec 50 1 10g
setplot previous
set comparator_plot = $curplot

* gain from that source to the comparator's gates, which the 18 kOhm and the gates' capacitance
* lower near 1 GHz
ac dec 50 1 10g
let gate_response = abs(v(inpe) - v(inne))
set gate_plot = $curplot

* figures
setplot {$strobe_plot}
let preamp_frequency = {$preamp_plot}.frequency
let preamp_density = {$preamp_plot}.onoise_spectrum
let comparator_frequency = {$comparator_plot}.frequency
let comparator_density = {$comparator_plot}.inoise_spectrum
let comparator_gate_response = {$gate_plot}.gate_response
let gain_in = {$gain_plot}.gain_in
let gain_out = {$gain_plot}.gain_out
let comparator_dp = {$balance_plot}.comparator_dp
let comparator_dn = {$balance_plot}.comparator_dn
let comparator_xp = {$balance_plot}.comparator_xp
let comparator_xn = {$balance_plot}.comparator_xn
.include measure/decision_noise.sp
.endc
.end
