Review case: monitor alone through fast open and short edges, node peaks against VDD and device voltages

.include ../../../ip/sevlume_monitor.spice

vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
ibmon ibmon 0 1.176u
rbmon ibmon 0 1g
cbmon ibmon 0 50f

* sensor node: open at 20 us (up to VDD in 100 ns, the 1 mA into 20 pF slew), back at 60 us,
* shorted at 100 us (down to 10 mV in 100 ns), back at 140 us
vout out_source 0 pwl(0 1.0 20u 1.0 20.1u {vdd} 60u {vdd} 60.1u 1.0 100u 1.0 100.1u 0.01 140u 0.01 140.1u 1.0)
rout out_source out 100
cout out 0 20p

* X: to VDD in 2 us while the loop drops out, back to VDD - 1.0 V in 2 us
vx x_source 0 pwl(0 {vdd-1.0} 20u {vdd-1.0} 22u {vdd} 60u {vdd} 62u {vdd-1.0})
rx x_source x 1k
cx x 0 1p

xmonitor vdd vdd18 0 out x ibmon open short sevlume_monitor
xbufopen open 0 0 vdd18 vdd18 open_pin sky130_fd_sc_hd__buf_2
xbufshort short 0 0 vdd18 vdd18 short_pin sky130_fd_sc_hd__buf_2
cwopen open 0 10f
cwshort short 0 10f

.control
set num_threads=1
.include ../../../benches/measure/device_save.sp
tran 5n 180u 0 10n
let dopen_over = v(xmonitor.dopen) - v(vdd)
let dshort_over = v(xmonitor.dshort) - v(vdd)
meas tran dopen_over_vdd max dopen_over
meas tran dshort_over_vdd max dshort_over
meas tran scomp_max max v(xmonitor.scomp)
meas tran t_open_rise when v(open)=0.9 rise=1
meas tran t_short_rise when v(short)=0.9 rise=1
let open_delay_us = (t_open_rise - 20u) * 1e6
let short_delay_us = (t_short_rise - 100u) * 1e6
print dopen_over_vdd dshort_over_vdd scomp_max open_delay_us short_delay_us
.include ../../../benches/measure/device_excess.sp
.endc
