Known current and flag against VSD on the dropout bench's ramp

* parameters
.param missing=0
.csparam missing={missing}

* logic rail, VSD, current (1 mA as 1 V) and flag: each case replaces the waves
vdd18 vdd18 0 1.8
vvsd vsd 0 pwl(0 1.5 50u 1.5 1050u -0.5)
vcurrent current 0 pwl(0 1.0 900u 1.0 1050u 0)
vflag flag 0 pwl(0 0 900u 0 900.1u 1.8 1050u 1.8)

.control
set num_threads=1
tran 0.5u 1050u 0 1u
let logic_rail = v(vdd18)[0]
let vsd_wave = v(vsd)
let i_wave = v(current)
if missing = 1
  let open_wave = v(nothing)
else
  let open_wave = v(flag)
end
let thealthy = 40u
.include ../../benches/measure/dropout.sp
.endc
.end
