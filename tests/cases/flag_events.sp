Sensor flags of known events: done at 480 us, an open from 600 us and a short from 1.95 ms, 300 us each

* parameters
.param rsens=3000
.param sequence=1
.param t_open=600u
.param t_short=1950u
.param fault_length=300u
.param recovery=1m
.param tstop=3300u
.csparam rsens={rsens}
.csparam sequence={sequence}
.csparam t_open={t_open}
.csparam t_short={t_short}
.csparam fault_length={fault_length}
.csparam recovery={recovery}
.csparam tstop={tstop}

* logic
vdd18 vdd18 0 1.8
vdone done 0 pwl(0 0 480u 0 480.002u 1.8)
* open flag 85 us after the open, short flag 95 us after the short
vopen sensor_open 0 pwl(0 0 685u 0 685.002u 1.8)
vshort sensor_short 0 pwl(0 0 2045u 0 2045.002u 1.8)

* drop: 1.004 V trimmed, 5 V while open, 0 while shorted, 1.012 V 1 ms after the open
* and 0.991 V 1 ms after the short
vout out 0 pwl(0 0 500u 1.004 600u 1.004 601u 5 900u 5 901u 1.02 1500u 1.012 1950u 1.012 1951u 0.01 2250u 0.01 2251u 0.98 3000u 0.991 3300u 0.991)

.control
set num_threads=1
tran 200n $&tstop 0 1u
let vr_wave = v(out)
let done_wave = v(done)
let open_flag_wave = v(sensor_open)
let short_flag_wave = v(sensor_short)
let rs_ohm = rsens
.include ../../benches/measure/flags.sp
.endc
.end
