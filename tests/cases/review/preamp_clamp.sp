Review case: preamp clamp current at balance, and its effect on gain and systematic offset

.include ../../../ip/sevlume_preamp.spice
.include preamp_noclamp.spice

vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
ibpa1 ibpa1 0 10u
ibpa2 ibpa2 0 10u
vcal cal 0 1.0
vin inp 0 1.0

* the same input on the clamped preamp and on the copy without clamps
xpre vdd 0 inp cal op1 on1 ibpa1 sevlume_preamp
xref vdd 0 inp cal op2 on2 ibpa2 review_preamp_noclamp

.control
set num_threads=1
op
let clamp_ua = (@m.xpre.xmcp.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e6
let clamp_node_v = v(xpre.clamp)
let cgate_v = v(xpre.cgate)
let outp_v = v(op1)
let out_ref_v = v(op2)
print clamp_ua clamp_node_v cgate_v outp_v out_ref_v
dc vin 0.99 1.01 0.0005
let diff1 = v(op1) - v(on1)
let diff2 = v(op2) - v(on2)
let gain_clamped = (diff1[40] - diff1[0]) / 0.02
let gain_free = (diff2[40] - diff2[0]) / 0.02
meas dc vos1 when diff1=0
meas dc vos2 when diff2=0
let offset_clamped_mv = (vos1 - 1.0) * 1000
let offset_free_mv = (vos2 - 1.0) * 1000
let offset_shift_mv = offset_clamped_mv - offset_free_mv
print gain_clamped gain_free offset_clamped_mv offset_free_mv offset_shift_mv
.endc
