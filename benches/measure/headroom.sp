* Headroom: the largest change of the current from its value at VSD = 1.2 V, for VSD from 1.2 to 0.4 V
* needs i_ma (mA) and vsd waves in the tran plot

let missing = log(0) - log(0)
let i_12 = missing
let i_04 = missing
meas tran i_12 find i_ma when vsd=1.2
meas tran i_04 find i_ma when vsd=0.4
let wave_ok = 0
let sweep_ok = vecmin((i_ma gt -1e300) * (i_ma lt 1e300) * (vsd gt -1e300) * (vsd lt 1e300))
let end_ok = (i_04 gt -1e300) * (i_04 lt 1e300)
let wave_ok = sweep_ok * end_ok

let inside = (vsd ge 0.4) * (vsd le 1.2)
let deviation = abs(i_ma - i_12) / i_12 * 100 * inside
let delta_pct = vecmax(deviation)
let i_error_pct = abs(i_12 - 1) * 100
let points = mean(inside) * length(inside)
let i_ma = i_12
print i_ma i_04 points

if i_error_pct le 1
  if points < 20
    echo "error: too few sweep points between VSD 0.4 and 1.2 V, so no delta_pct is given"
  else
    if wave_ok
      print delta_pct
    else
      echo "error: the sweep does not reach VSD = 0.4 V or holds a value that is not a number, so no delta_pct is given"
    end
  end
else
  echo "error: the bench ran more than 1% away from 1.0 mA, so no delta_pct is given"
end
