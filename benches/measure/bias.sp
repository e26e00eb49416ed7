* Bias check: the current into rs_ohm at v(out), against 1.0 V/rs_ohm
* needs rs_ohm and v(out) in the current plot
let i_ma = v(out) / rs_ohm * 1000
let i_target_ma = 1 / rs_ohm * 1000
let i_error_pct = abs(i_ma / i_target_ma - 1) * 100
print i_ma i_error_pct
