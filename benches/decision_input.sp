Sevlume decision path input bound: preamp outputs over the sensor range and on the rail ramp

* include
.include ../ip/sevlume_preamp.spice
.include ../ip/sevlume_comp.spice
.include ../ip/sevlume_dac.spice

* options
.option method=gear

* parameters
* The reference current comes up with the rail, as a reference on the same supply would, and has
* a PMOS mirror's compliance: it falls to zero as IREF comes within 0.2 V of VDD. An ideal source
* drove IREF to 46 V while the late paths' 1.8 V rail was down.
* The late paths have their 1.8 V rail, and so the DAC's cascode gates, ramp vdd18_late after the 5 V rail.
.param tramp=10u
.param vdd18_late=200u
.csparam rail={vdd}
.csparam late_stop={vdd18_late + tramp + 20u}

* force
VDD vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
VDD18 vdd18 0 dc {vdd18} pwl(0 0 {tramp} {vdd18})
VDD18L vdd18l 0 dc {vdd18} pwl(0 0 {vdd18_late} 0 {vdd18_late + tramp} {vdd18})
BIREF vdd iref i = 10u * min(1, max(0, v(vdd, iref) / 0.2))
VCAL cal_source 0 dc 1.0 pwl(0 0 {tramp} 1.0)
RCAL cal_source inn 1k

* sensor side through 1 kOhm, swept from 0 V to VDD
VSWEEP sens 0 dc 0
RSRC sens inp 1k
CSENS inp 0 20p

* second path for the ramp, its sensor node on the 5 V rail through 1 kOhm (an open sensor)
RSRCO vdd inpo 1k
CSENSO inpo 0 20p

* clock, strobing every 10 us as the logic does
VCLK clksrc 0 pulse(0 {vdd18} 5u 2n 2n 5u 10u)
RCLK clksrc clkin 100
XCLKBUF clkin 0 0 vdd18 vdd18 clk sky130_fd_sc_hd__buf_2

* DUT: the DAC's bias leg feeds IBPA, code 0 as in reset
XDAC vdd vdd18 0 iref 0 0 0 0 0 0 0 0 0 vrefdac ibop ibpa ibmon sevlume_dac
RVREF vdd vrefdac 25k
RIBOP vdd ibop 100k
RIBMON vdd ibmon 1meg
CWIBPA ibpa 0 60f
XPRE vdd 0 inp inn outp outn ibpa sevlume_preamp
CWP outp 0 20f
CWN outn 0 20f
XCMP vdd18 0 outp outn clk cmpout sevlume_comp
XOUTBUF cmpout 0 0 vdd18 vdd18 cmpbuf sky130_fd_sc_hd__buf_2
CWIRE cmpbuf 0 10f
XDACO vdd vdd18 0 irefo 0 0 0 0 0 0 0 0 0 vrefdaco ibopo ibpao ibmono sevlume_dac
BIREFO vdd irefo i = 10u * min(1, max(0, v(vdd, irefo) / 0.2))
RVREFO vdd vrefdaco 25k
RIBOPO vdd ibopo 100k
RIBMONO vdd ibmono 1meg
CWIBPAO ibpao 0 60f
XPREO vdd 0 inpo inn outpo outno ibpao sevlume_preamp
CWPO outpo 0 20f
CWNO outno 0 20f
XCMPO vdd18 0 outpo outno clk cmpouto sevlume_comp
XOUTBUFO cmpouto 0 0 vdd18 vdd18 cmpbufo sky130_fd_sc_hd__buf_2
CWIREO cmpbufo 0 10f

* late 1.8 V rail: the same two paths, sensor node at 0 V and on the 5 V rail
VCLKL clksrcl 0 pulse(0 {vdd18} 5u 2n 2n 5u 10u)
RCLKL clksrcl clkinl 100
XCLKBUFL clkinl 0 0 vdd18l vdd18l clkl sky130_fd_sc_hd__buf_2
RSRCL sensl inpl 1k
VSENSL sensl 0 0
CSENSL inpl 0 20p
XDACL vdd vdd18l 0 irefl 0 0 0 0 0 0 0 0 0 vrefdacl ibopl ibpal ibmonl sevlume_dac
BIREFL vdd irefl i = 10u * min(1, max(0, v(vdd, irefl) / 0.2))
RVREFL vdd vrefdacl 25k
RIBOPL vdd ibopl 100k
RIBMONL vdd ibmonl 1meg
CWIBPAL ibpal 0 60f
XPREL vdd 0 inpl inn outpl outnl ibpal sevlume_preamp
CWPL outpl 0 20f
CWNL outnl 0 20f
XCMPL vdd18l 0 outpl outnl clkl cmpoutl sevlume_comp
XOUTBUFL cmpoutl 0 0 vdd18l vdd18l cmpbufl sky130_fd_sc_hd__buf_2
CWIREL cmpbufl 0 10f
RSRCLO vdd inplo 1k
CSENSLO inplo 0 20p
XDACLO vdd vdd18l 0 ireflo 0 0 0 0 0 0 0 0 0 vrefdaclo iboplo ibpalo ibmonlo sevlume_dac
BIREFLO vdd ireflo i = 10u * min(1, max(0, v(vdd, ireflo) / 0.2))
RVREFLO vdd vrefdaclo 25k
RIBOPLO vdd iboplo 100k
RIBMONLO vdd ibmonlo 1meg
CWIBPALO ibpalo 0 60f
XPRELO vdd 0 inplo inn outplo outnlo ibpalo sevlume_preamp
CWPLO outplo 0 20f
CWNLO outnlo 0 20f
XCMPLO vdd18l 0 outplo outnlo clkl cmpoutlo sevlume_comp
XOUTBUFLO cmpoutlo 0 0 vdd18l vdd18l cmpbuflo sky130_fd_sc_hd__buf_2
CWIRELO cmpbuflo 0 10f

* control
.control
set num_threads=1

* the sensor input swept from 0 V to VDD, clock low
dc vsweep 0 $&rail 0.02
let swept_wave = v(inp)
let rail_level = rail
let out_a = v(outp)
let out_b = v(outn)
let out_c = v(outp)
let out_d = v(outn)
.include measure/input_max.sp

* both rails ramped in 10 us, one sensor node at 0 V and one on the rail; each output folded
* with its late-rail twin, whose 1.8 V rail ramps vdd18_late after the 5 V rail
alter vsweep dc = 0
* a 50 ns step ceiling: the strobes are breakpoints, and 5 ns moved ramp_max_v by 0.01 mV only
tran 5n $&late_stop 0 50n
let swept_wave = v(vdd)
let rail_level = rail
let out_a = v(outp) * (v(outp) ge v(outpl)) + v(outpl) * (v(outp) lt v(outpl))
let out_b = v(outn) * (v(outn) ge v(outnl)) + v(outnl) * (v(outn) lt v(outnl))
let out_c = v(outpo) * (v(outpo) ge v(outplo)) + v(outplo) * (v(outpo) lt v(outplo))
let out_d = v(outno) * (v(outno) ge v(outnlo)) + v(outnlo) * (v(outno) lt v(outnlo))
.include measure/ramp_max.sp
.endc
.end
