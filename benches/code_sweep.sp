Sevlume bias current against code, switch closed, one code every 20 us, for the datasheet

* include
.include ../ip/sevlume_top.spice
.include top_wires.sp

* parameters
.param rsens=1000
.param tcode=20u
.csparam tstop={256*tcode}

* force: rails, reference, switch closed
vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
iref vdd iref 10u
vcal vcal_source 0 1.0
rcal vcal_source vcal 1k
vsw rstsw_source 0 {vdd18}
rsw rstsw_source rstsw 200
vclk cmpclk_source 0 0
rclk cmpclk_source cmpclk 200
vhalf half_source 0 0
rhalf half_source half 200

* code count: bit n toggles every 2^n codes
vc0 code0 0 pulse(0 {vdd18} {1*tcode} 1n 1n {1*tcode-1n} {2*tcode})
vc1 code1 0 pulse(0 {vdd18} {2*tcode} 1n 1n {2*tcode-1n} {4*tcode})
vc2 code2 0 pulse(0 {vdd18} {4*tcode} 1n 1n {4*tcode-1n} {8*tcode})
vc3 code3 0 pulse(0 {vdd18} {8*tcode} 1n 1n {8*tcode-1n} {16*tcode})
vc4 code4 0 pulse(0 {vdd18} {16*tcode} 1n 1n {16*tcode-1n} {32*tcode})
vc5 code5 0 pulse(0 {vdd18} {32*tcode} 1n 1n {32*tcode-1n} {64*tcode})
vc6 code6 0 pulse(0 {vdd18} {64*tcode} 1n 1n {64*tcode-1n} {128*tcode})
vc7 code7 0 pulse(0 {vdd18} {128*tcode} 1n 1n {128*tcode-1n} {256*tcode})

* sensor
rsensor out 0 {rsens}
csensor out 0 20p

* DUT
xtop vdd vdd18 0 iref vcal out code0 code1 code2 code3 code4 code5 code6 code7 half rstsw cmpclk cmpout open short sevlume_top
cload cmpout 0 5f
cload_open open 0 5f
cload_short short 0 5f

* control
.control
set num_threads=1
save out
tran 50n $&tstop 0 500n
let i_ma = v(out) / @rsensor[resistance] * 1000
* the plot takes the value at the end of each code's 20 us
wrdata code_sweep.txt i_ma
let i_full_ma = i_ma[length(i_ma) - 1]
print i_full_ma
.endc
