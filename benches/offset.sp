Sevlume decision offset, preamp and comparator

* include
.include ../ip/sevlume_preamp.spice
.include ../ip/sevlume_comp.spice

* options
.option method=gear

* parameters
.param vcm=1.0
.param vhigh=2.2
.param vlow=-0.95

* force
VDD vdd 0 {vdd}
VDD18 vdd18 0 {vdd18}
IBPA ibpa 0 10u

* reference side
VCAL cal 0 {vcm}
RCAL cal inn 1k

* sensor side: trial offset, then overdrive steps that the preamp must recover from
VCM cm 0 {vcm}
VTRIAL trial cm 0
VOVER src trial pwl(0 {vhigh} 2u {vhigh} 2.05u 0 13u 0 13.05u {vlow} 15u {vlow} 15.05u 0)
RSRC src inp 1k
CSENS inp 0 20p

* clock, rising at 1, 12, 14 and 25 us
VCLK clksrc 0 pwl(0 0 1u 0 1.001u {vdd18} 1.5u {vdd18} 1.501u 0
+ 12u 0 12.001u {vdd18} 12.5u {vdd18} 12.501u 0
+ 14u 0 14.001u {vdd18} 14.5u {vdd18} 14.501u 0
+ 25u 0 25.001u {vdd18} 25.5u {vdd18} 25.501u 0)
RCLK clksrc clkin 100
XCLKBUF clkin 0 0 vdd18 vdd18 clk sky130_fd_sc_hd__buf_2

* DUT
XPRE vdd 0 inp inn outp outn ibpa sevlume_preamp
XCMP vdd18 0 outp outn clk cmpout sevlume_comp
XOUTBUF cmpout 0 0 vdd18 vdd18 cmpbuf sky130_fd_sc_hd__buf_2
CWIRE cmpbuf 0 10f

* control
.control
set num_threads=1
.include measure/offset.sp
.endc
.end
