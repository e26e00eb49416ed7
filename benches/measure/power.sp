* Power from 20 to 60 us, less the sensor current's share of the 5 V rail
* needs the sources vdd and vdd18, v(out) and rs_ohm in the tran plot

let missing = log(0) - log(0)
let p5 = missing
let p18 = missing
let vr = missing
let p5_wave = -v(vdd) * i(vdd)
let p18_wave = -v(vdd18) * i(vdd18)
meas tran p5 avg p5_wave from=20u to=60u
meas tran p18 avg p18_wave from=20u to=60u
meas tran vr avg v(out) from=20u to=60u
let p_sensor_share = v(vdd)[0] * vr / rs_ohm
let total_mw = (p5 + p18 - p_sensor_share) * 1000
let i_ma = vr / rs_ohm * 1000

if (total_mw gt -1e300) * (total_mw lt 1e300) * (i_ma gt -1e300) * (i_ma lt 1e300)
  print total_mw i_ma
else
  echo "error: a rail's current or the drop is missing or not a number, so no total_mw is given"
end
