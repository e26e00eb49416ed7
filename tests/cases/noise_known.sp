Known current noise into a noiseless Rs || 20 pF

* parameters
.param rsens=1000
.param rnoise=1meg
.param vset=1.0
.param fstart=10e3
.param garble=0
.csparam fstart={fstart}
.csparam garble={garble}

* bias: a noiseless current sets the drop
iset 0 out dc {vset/rsens} ac 1
rsensor out 0 {rsens} noisy=0
csensor out 0 20p

* noise: a resistor that carries no DC, so its 4kT/R reaches OUT alone
rnoise out block {rnoise}
cblock block 0 1

.control
set num_threads=1
set rndseed=1
op
let rs_ohm = @rsensor[resistance]
.include ../../benches/measure/bias.sp
* garble 2 leaves out the noise analysis, so its plot is missing
if garble <> 2
  noise v(out) iset lin 2 $&fstart 10.01e3 1
end
setplot noise1
let rs_ohm = op1.rs_ohm
let bias_error_pct = op1.i_error_pct
if garble = 1
  let bias_error_pct = log(0) - log(0)
end
.include ../../benches/measure/noise.sp
.endc
.end
