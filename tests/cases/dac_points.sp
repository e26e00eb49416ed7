Known DAC operating points in the const plot, as the dac bench leaves them

* parameters
* gain scales every current; glitch_first and glitch_last add LSBs at codes 1 and 128;
* zero_scale and full_scale scale codes 0 and 255 alone.
.param gain=0
.param glitch_first=0
.param glitch_last=0
.param zero_scale=1
.param full_scale=1
.param compliance=0
.param runs=21
.param garble=0
.csparam gain={gain}
.csparam glitch_first={glitch_first}
.csparam glitch_last={glitch_last}
.csparam zero_scale={zero_scale}
.csparam full_scale={full_scale}
.csparam compliance={compliance}
.csparam runs={runs}
.csparam garble={garble}

rnothing nothing 0 1

.control
set num_threads=1
set rndseed=1
op
setplot const
let unit = 75u/255
compose codes values 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255 0 255 11 68 238
compose halves values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 0
let idac = (102 + codes + halves/2) * unit * (1 + gain)
let idac[1] = idac[1] + glitch_first * unit
let idac[14] = idac[14] + glitch_last * unit
let idac[0] = idac[0] * zero_scale
let idac[15] = idac[15] * full_scale
let idac[17] = (idac[15] + unit*(1 + gain)/2) * (1 + compliance)
let vidac = 5 - idac * 25k
compose vds values 1.0 1.0 1.0 1.0 1.0 0.9 1.0 1.0 1.0 1.0 1.2 1.0 1.0
let ibop = 10u
let ibpa = 9.5u
let run = runs
if garble = 1
  let idac[7] = log(0) - log(0)
end
if garble = 2
  compose vds values 1 1 1 1 1 1 1 1 1 1 1 1
end
.include ../../benches/measure/dac.sp
.endc
.end
