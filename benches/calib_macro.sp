Sevlume calibration of one sensor on the macro's extraction, with the SAR logic in d_cosim

* The top level comes from the macro's extraction, whose wiring replaces the estimated wire loads
* of the other benches. Only the calibration figures are measured, to keep the run short.

* parameters
.param rsens=2000
.param tramp=10u
.param tclk=10u
.param trst={tramp + 2u}
.csparam tstop={trst + 600u}
.csparam tclk={tclk}

* force: rails ramp, reset released 2 us after the 1.8 V rail is up
vdd vdd 0 pulse(0 {vdd} 0 {tramp} 1n 1 2)
vdd18 vdd18 0 pulse(0 {vdd18} 0 {tramp} 1n 1 2)
* reference with a PMOS mirror's compliance, as in the calib bench
biref vdd iref i = 10u * min(1, max(0, v(vdd, iref) / 0.2))
vcal vcal_source 0 pwl(0 0 {tramp} 1.0)
rcal vcal_source vcal 1k
vclk clk_source 0 pulse(0 {vdd18} 5u 2n 2n {tclk/2} {tclk})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {trst} 0 {trst+2n} {vdd18})
rrst rst_source rst_n 50
vstart start 0 0

* sensor: bench resistor with 20 pF
rsensor out 0 {rsens}
csensor out 0 20p

* DUT
xtop vdd vdd18 0 iref vcal out code0 code1 code2 code3 code4 code5 code6 code7 half rstsw cmpclk cmpout open short sevlume_top

* logic in d_cosim; vectors are listed most significant bit first
aadc [short open cmpout start rst_n clk] [d_monitor_short d_monitor_open d_cmp d_start d_rst d_clk] bridge_in
* one threshold, so that a slow clock edge is not counted twice
.model bridge_in adc_bridge in_low=0.8 in_high=0.8 rise_delay=1n fall_delay=1n
acal [d_monitor_short d_monitor_open d_cmp d_start d_rst d_clk]
+ [d_sensor_short d_sensor_open d_done d_cmpclk d_rstsw d_half d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] calibration
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sevlume_cal.vvp"]
adac [d_sensor_short d_sensor_open d_done d_cmpclk d_rstsw d_half d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [sensor_short sensor_open done cmpclk_drive rstsw_drive half_drive c7_drive c6_drive c5_drive c4_drive c3_drive c2_drive c1_drive c0_drive] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd18} t_rise=1n t_fall=1n input_load=1e-12

* logic outputs reach the pins through a driver's resistance
rd_clk cmpclk_drive cmpclk 200
rd_sw rstsw_drive rstsw 200
rd_half half_drive half 200
rd_c7 c7_drive code7 200
rd_c6 c6_drive code6 200
rd_c5 c5_drive code5 200
rd_c4 c4_drive code4 200
rd_c3 c3_drive code3 200
rd_c2 c2_drive code2 200
rd_c1 c1_drive code1 200
rd_c0 c0_drive code0 200
rdone done 0 1meg
rflag_open sensor_open 0 1meg
rflag_short sensor_short 0 1meg

* control
* The extraction is flat: the core's VF is xcore_vf inside the macro.
.control
set num_threads=1
save out vdd18 rst_n rstsw cmpclk done code0 code1 code2 code3 code4 code5 code6 code7 half xtop.vrefdac xtop.xcore_vf
* Every edge of the logic and the bench sources is a breakpoint, so a 400 ns step ceiling gave
* the same figures as 100 ns in 30 % less time (design notes, "CI past 30 minutes with every block
* extracted").
tran 20n $&tstop 0 400n
let vr_wave = v(out)
let vf_wave = v(xtop.xcore_vf)
let vrefdac_wave = v(xtop.vrefdac)
let rs_ohm = @rsensor[resistance]
.include measure/calib.sp
.endc
