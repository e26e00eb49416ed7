Preamp outputs of known peak over a swept input, for the input bound measurement

* parameters
* Output a peaks at the sweep's end and b at its start; c and d stay low. stop is where the
* sweep ends, and rail the level it must reach.
.param peak_a=1.2
.param peak_b=1.4
.param stop=5
.param rail=5
.csparam rail={rail}
.csparam stop={stop}

* force
vsweep swept 0 dc 0
ba a 0 v = {peak_a} * v(swept) / {rail}
bb b 0 v = {peak_b} * (1 - v(swept) / {rail})
bc c 0 v = 0.9
bd d 0 v = 0.5 + 0.1 * v(swept) / {rail}

* control
.control
dc vsweep 0 $&stop 0.05
let swept_wave = v(swept)
let rail_level = rail
let out_a = v(a)
let out_b = v(b)
let out_c = v(c)
let out_d = v(d)
.include ../../benches/measure/input_max.sp
.endc
.end
