Known rail loads and a 1 mA sensor current

* parameters
.param rload5=10k
.param rload18=1.8k
.param isensor=1m
.param rsens=1000
.param garble=0
.csparam rsens={rsens}
.csparam garble={garble}

* rails
vdd vdd 0 5
vdd18 vdd18 0 1.8

* loads: 2.5 mW and 1.8 mW, and 10 mA on each rail and into the sensor until 15 us, before the window
rfive vdd 0 {rload5}
rlogic vdd18 0 {rload18}
iearly vdd18 0 pulse(0 10m 0 1n 1n 15u 100u)
iearly5 vdd 0 pulse(0 10m 0 1n 1n 15u 100u)
iearlysensor vdd out pulse(0 1m 0 1n 1n 15u 100u)

* sensor current from the 5 V rail
isensor vdd out {isensor}
rsensor out 0 {rsens}

.control
set num_threads=1
set rndseed=1
tran 10n 60u 0 50n
let rs_ohm = rsens
if garble = 1
  let rs_ohm = log(0) - log(0)
end
.include ../../benches/measure/power.sp
.endc
.end
