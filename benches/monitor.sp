Sevlume sensor monitor alone: short and open thresholds and supply current

* include
.include ../ip/sevlume_monitor.spice

* parameters
* Healthy start: VR 1.0 V, VDD - X 1.4 V (above the 0.99 to 1.30 V of the built core)
.param vr_start=1.0
.param vsg_start=1.4
.param ibmon=1.176u

* force
vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
vmon vdd vdd_monitor 0
vmon18 vdd18 vdd18_monitor 0

* reference current as the DAC's 4-unit leg sinks it, a cascode's impedance and wire
ibmon ibmon 0 {ibmon}
rbmon ibmon 0 1g
cbmon ibmon 0 50f

* sensor node through 1 kOhm and 20 pF: down 1.0 to 0 V from 20 to 220 us, back up by 420 us
vout out_source 0 pwl(0 {vr_start} 20u {vr_start} 220u 0 420u {vr_start})
rout out_source out 1k
cout out 0 20p

* X through 10 kOhm with 1 pF: VDD - X from 1.4 V to 0 V from 440 to 640 us
vx x_source 0 pwl(0 {vdd-vsg_start} 440u {vdd-vsg_start} 640u {vdd})
rx x_source x 10k
cx x 0 1p

* DUT, loaded by the kit buffers of sevlume_top
xmonitor vdd_monitor vdd18_monitor 0 out x ibmon open short sevlume_monitor
xbufopen open 0 0 vdd18 vdd18 open_pin sky130_fd_sc_hd__buf_2
xbufshort short 0 0 vdd18 vdd18 short_pin sky130_fd_sc_hd__buf_2
cwopen open 0 10f
cwshort short 0 10f
cpinopen open_pin 0 5f
cpinshort short_pin 0 5f

* control
.control
set num_threads=1
save out x open short vdd vdd18 vmon#branch vmon18#branch
tran 0.2u 650u 0 0.5u
let logic_rail = v(vdd18)[0]

* supply, healthy, 10 to 20 us
let supply_wave = (i(vmon) + i(vmon18)) * 1e6
meas tran supply_ua avg supply_wave from=10u to=20u
if (supply_ua gt -1e300) * (supply_ua lt 1e300)
  print supply_ua
else
  echo "error: the monitor's supply current is not a number"
end

let vr_wave = v(out)
let short_wave = v(short)
.include measure/short.sp

let vsg_wave = v(vdd) - v(x)
let open_wave = v(open)
.include measure/open.sp
.endc
