Sevlume calibration of one sensor, whole circuit with the SAR logic in d_cosim

* include
.include ../ip/sevlume_top.spice
.include top_wires.sp

* parameters
* Rail order: each rail ramps after its own delay, and the logic's reset follows the 1.8 V rail.
* A start pulse at tstart reruns the search; at the default of 0 it falls inside reset and does nothing.
.param rsens=2000
.param tramp=10u
.param tclk=10u
.param vdd_delay=0
.param vdd18_delay=0
.param tstart=0
.param trst={vdd18_delay + tramp + 2u}
.param start_level={tstart > 0 ? vdd18 : 0}

* Fault sequence (sequence=1): the sensor opens at t_open for fault_length and shorts at t_short for
* as long, and each drop is read a recovery time after its fault ends. A sensor of 100 kOhm or more,
* or of 100 Ohm or less, is a fault from power-up, and the run goes on until its flag must be up.
.param sequence=0
.param fault_length=300u
.param recovery=1m
.param t_open={trst + 590u}
.param t_short={t_open + fault_length + recovery + 50u}
.param fault_start={(rsens >= 100e3) + (rsens <= 100)}
.csparam tstop={sequence > 0 ? t_short + fault_length + recovery + 20u : max(trst, tstart) + 600u + 250u * fault_start}
.csparam sequence={sequence}
.csparam t_open={t_open}
.csparam t_short={t_short}
.csparam fault_length={fault_length}
.csparam recovery={recovery}
.csparam tclk={tclk}

* force: rails ramp, reset released 2 us after the 1.8 V rail is up
vdd vdd 0 pulse(0 {vdd} {vdd_delay} {tramp} 1n 1 2)
vdd18 vdd18 0 pulse(0 {vdd18} {vdd18_delay} {tramp} 1n 1 2)
* The reference is a 10 uA source from the 5 V rail with a PMOS mirror's compliance: its current
* falls to zero as IREF comes within 0.2 V of VDD. An ideal source drove the DAC's reference node
* to 80 V while the rails were down or the 1.8 V rail was late.
biref vdd iref i = 10u * min(1, max(0, v(vdd, iref) / 0.2))
vcal vcal_source 0 pwl(0 0 {tramp} 1.0)
rcal vcal_source vcal 1k
vclk clk_source 0 pulse(0 {vdd18} 5u 2n 2n {tclk/2} {tclk})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {trst} 0 {trst+2n} {vdd18})
rrst rst_source rst_n 50
vstart start_source 0 pulse(0 {start_level} {tstart} 2n 2n {tclk} 1)
rstart start_source start 50

* sensor: bench resistor with 20 pF, opened to 1 MOhm and shorted with 10 Ohm by bench switches
rsensor out sensor_return {rsens}
csensor out 0 20p
sopen sensor_return 0 open_control 0 sensor_open_switch
sshort out 0 short_control 0 sensor_short_switch
vopen open_control 0 pwl(0 1 {t_open} 1 {t_open + 100n} {1 - sequence} {t_open + fault_length} {1 - sequence}
+ {t_open + fault_length + 100n} 1)
vshort short_control 0 pwl(0 0 {t_short} 0 {t_short + 100n} {sequence} {t_short + fault_length} {sequence}
+ {t_short + fault_length + 100n} 0)
.model sensor_open_switch sw vt=0.5 vh=0.1 ron=1m roff=1meg
.model sensor_short_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* DUT
xtop vdd vdd18 0 iref vcal out code0 code1 code2 code3 code4 code5 code6 code7 half rstsw cmpclk cmpout open short sevlume_top

* logic in d_cosim; vectors are listed most significant bit first
aadc [short open cmpout start rst_n clk] [d_monitor_short d_monitor_open d_cmp d_start d_rst d_clk] bridge_in
* One threshold: a band between in_low and in_high reads as unknown, and Icarus takes 0->x as a
* rising edge, so a slow clock edge would count twice.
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
.control
set num_threads=1
.include measure/device_save.sp
save out vdd18 rst_n rstsw cmpclk done open short sensor_open sensor_short code0 code1 code2 code3 code4 code5 code6 code7 half xtop.vrefdac xtop.xcore.vf
* Every edge of the logic and the bench sources is a breakpoint, so a 400 ns step ceiling gave
* the same figures as 100 ns in 30 % less time (design notes, "CI past 30 minutes with every block
* extracted").
tran 20n $&tstop 0 400n
let vr_wave = v(out)
let vf_wave = v(xtop.xcore.vf)
let vrefdac_wave = v(xtop.vrefdac)
let rs_ohm = @rsensor[resistance]
.include measure/calib.sp
let done_wave = v(done)
let open_flag_wave = v(sensor_open)
let short_flag_wave = v(sensor_short)
.include measure/flags.sp
* waveform for the datasheet plot
wrdata calib_wave.txt v(out) code_word v(rstsw)

* device voltages over the whole run, rail ramp included
.include measure/device_excess.sp
.endc
