Known flag against a swept input, as in the monitor bench

* parameters
.param rail=1.8
.param missing=0
.csparam missing={missing}

* logic rail, swept input and flag: each case replaces the waves
vdd18 vdd18 0 {rail}
vsweep sweep 0 pwl(0 1.0 200u 0)
vflag flag 0 pwl(0 0 130u 0 130.1u 1.8 200u 1.8)

.control
set num_threads=1
tran 0.2u 420u 0 0.5u
let logic_rail = v(vdd18)[0]
let vr_wave = v(sweep)
let vsg_wave = v(sweep)
if missing = 1
  let short_wave = v(nothing)
  let open_wave = v(nothing)
else
  let short_wave = v(flag)
  let open_wave = v(flag)
end
.include ../../benches/measure/short.sp
.include ../../benches/measure/open.sp
.endc
.end
