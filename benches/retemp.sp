Sevlume trim at one temperature, run at another: VF and the filtered bias gates start from their trim values

* include
.include ../ip/sevlume_top.spice
.include top_wires.sp

* options
.option gmin=1e-15 method=gear itl1=1000

* parameters
* The corner's temperature is replaced by trim_temp for the first operating point and by
* run_temp for the transient.
.param rsens=1000
.param trim_temp=125
.param run_temp=27
.csparam trim_temp={trim_temp}
.csparam run_temp={run_temp}

* force
.include top_pins.sp
vrstsw rstsw_source 0 0
vclk cmpclk_source 0 0

* held charges
* Bench switches hold VF, NTAIL and NSINK at their trim-temperature values through the
* transient's operating point and open 1 us after it starts.
vctl ctl 0 dc 0 pwl(0 1 1u 1 1.1u 0)
.model hold sw vt=0.5 vh=0 ron=1 roff=1e16
vholdvf holdvf 0 0
vholdtail holdtail 0 0
vholdsink holdsink 0 0
svf holdvf xtop.xcore.vf ctl 0 hold
stail holdtail xtop.xcore.ntail ctl 0 hold
ssink holdsink xtop.xcore.nsink ctl 0 hold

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
save out xtop.xcore.vf xtop.vrefdac xtop.xcore.ntail xtop.xcore.nsink

* operating point at the run temperature with nothing held
option temp=$&run_temp
op
let vr_run = v(out)

* trim: operating point at the trim temperature
option temp=$&trim_temp
op
let vf_trim = v(xtop.xcore.vf)
let tail_trim = v(xtop.xcore.ntail)
let sink_trim = v(xtop.xcore.nsink)
alter vholdvf dc = $&vf_trim
alter vholdtail dc = $&tail_trim
alter vholdsink dc = $&sink_trim

* run: the held charges are released at 1.1 us
option temp=$&run_temp
tran 1u 10 0 20m
meas tran vr_held find v(out) at=10u
meas tran vr_2s find v(out) at=2
meas tran vr_final find v(out) at=10
let vr_held_mv = vr_held * 1000
let vr_2s_mv = vr_2s * 1000
let vr_final_mv = vr_final * 1000
let final_error_mv = (vr_final - op1.vr_run) * 1000
let vr_run_mv = op1.vr_run * 1000
print vr_run_mv vr_held_mv vr_2s_mv vr_final_mv final_error_mv
.endc
