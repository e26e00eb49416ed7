Review case: level shifter edges at the rail crossings, switch gate levels, delays and device voltages

.include ../../../ip/sevlume_lvlshift.spice

vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}

* RSTSW from the logic through the kit buffer, 2 ns edges, high 0 to 20 us, low 20 to 40 us, high again
vin in_source 0 pwl(0 {vdd18} 20u {vdd18} 20.002u 0 40u 0 40.002u {vdd18})
rin in_source in_pin 200
xbuf in_pin 0 0 vdd18 vdd18 rstswb sky130_fd_sc_hd__buf_2
cw_rst rstswb 0 10f

xdut vdd vdd18 0 rstswb swb sevlume_lvlshift
cw_swb swb 0 30f

* the gates it drives: the reset switch and the two bias bypasses, source and well on a 1 V node
vwell well 0 1.0
xsw well swb well well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbyp well swb well well sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=84.64 ps=84.64
xbyk well swb well well sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=42.32

.control
set num_threads=1
.include ../../../benches/measure/device_save.sp
tran 2n 60u 0 5n
let vdd_level = v(vdd)[0]
let half_vdd = vdd_level / 2
meas tran swb_low find v(swb) at=19u
meas tran swb_high find v(swb) at=39u
meas tran swb_low_again find v(swb) at=59u
meas tran t_open when v(swb)=$&half_vdd rise=1
meas tran t_close when v(swb)=$&half_vdd fall=1 from=40u
let open_delay_ns = (t_open - 20u) * 1e9
let close_delay_ns = (t_close - 40u) * 1e9
meas tran sha_min min v(xdut.sha)
meas tran shb_min min v(xdut.shb)
print swb_low swb_high swb_low_again open_delay_ns close_delay_ns sha_min shb_min
.include ../../../benches/measure/device_excess.sp
.endc
