Known OPEN and SHORT waves around a sensor step at tstep

* parameters
.param tstop=300u
.param missing=0
.csparam tstop={tstop}
.csparam missing={missing}
.param tstep=160u
.csparam tstep={tstep}

* logic rail and flags: each case replaces the waves
vdd18 vdd18 0 1.8
vopen open 0 pwl(0 0 300u 0)
vshort short 0 pwl(0 0 300u 0)

.control
set num_threads=1
tran 10n $&tstop 0 50n
let logic_rail = v(vdd18)[0]
let open_wave = v(open)
if missing = 1
  let short_wave = v(nothing)
else
  let short_wave = v(short)
end
.include ../../benches/measure/step_flags.sp
.endc
.end
