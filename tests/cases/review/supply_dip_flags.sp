Review case: trimmed part, 5 V rail steps down and back up inside its range; flags and drop through the step

.include ../../../ip/sevlume_top.spice
.include ../../../benches/top_wires.sp

.param rsens=1000
.param trelease=20u
.param tstep=60u
.param vstep=-0.5
.param tedge=1u
.csparam tstep={tstep}

.include ../../../benches/top_pins.sp
vrstsw rstsw_source 0 dc 0 pwl(0 {vdd18} {trelease} {vdd18} {trelease+5n} 0)
vclk cmpclk_source 0 0

* rail steps by vstep at tstep in tedge, and back 200 us later
vstep vdd_stepped vdd pwl(0 0 {tstep} 0 {tstep+tedge} {vstep} {tstep+200u} {vstep} {tstep+200u+tedge} 0)

rsensor out 0 {rsens}
csensor out 0 20p

xtop vdd_stepped vdd18 0 iref vcal out code0 code1 code2 code3 code4 code5 code6 code7 half rstsw cmpclk cmpout open short sevlume_top
cload cmpout 0 5f
cload_open open 0 5f
cload_short short 0 5f

.control
set num_threads=1
save out open short vdd_stepped vdd18 xtop.x
tran 10n 460u 0 50n
let vsg_x = v(vdd_stepped) - v(xtop.x)
meas tran vsg_x_min min vsg_x from=30u to=460u
meas tran open_max max v(open) from=30u to=460u
meas tran short_max max v(short) from=30u to=460u
meas tran vr_min min v(out) from=30u to=460u
meas tran vr_max max v(out) from=30u to=460u
meas tran vr_before find v(out) at=59u
meas tran vr_end find v(out) at=459u
meas tran open_high_us integ v(open) from=30u to=460u
let open_high_us = open_high_us / v(vdd18)[0] * 1e6
let vr_shift_end_mv = (vr_end - vr_before) * 1000
print vsg_x_min open_max short_max vr_min vr_max vr_before vr_shift_end_mv open_high_us
.endc
