Sevlume core alone: output current against ten times the reference current

* include
.include ../ip/sevlume_core.spice

* options
.option itl1=1000

* parameters
* reference current for 1.0 mA into a 1 kOhm sensor; the DAC and bias legs are cascoded
* sinks, drawn here as current sources with their output resistance
.param rsens=1000
.param idac={1.0/rsens/10}
.param rsink=100meg

* force
vdd vdd 0 {vdd}
idac vrefdac 0 {idac}
rdac vrefdac 0 {rsink}
ibop ibop 0 10u
ribop ibop 0 {rsink}
vswb swb_source 0 0
rswb swb_source swb 200

* sensor: bench resistor with 20 pF
rsensor out 0 {rsens}
csensor out 0 20p

* DUT
xcore vdd 0 vrefdac out swb ibop x sevlume_core

* control
.control
set num_threads=1
op
let i_ma = v(out) / @rsensor[resistance] * 1000
let i_ref_ma = 10 * (@idac[dc] + v(vrefdac) / @rdac[resistance]) * 1000
let gain_error_pct = (i_ma / i_ref_ma - 1) * 100
print i_ma i_ref_ma gain_error_pct
.endc
