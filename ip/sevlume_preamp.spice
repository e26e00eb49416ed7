* sevlume preamp, PMOS pair with poly loads on the 5 V rail
.subckt sevlume_preamp VDD VSS INP INN OUTP OUTN IBPA

* bias diode, 10 uA from IBPA
XMPD IBPA IBPA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias gate filter, about 400 kOhm into XCB, 2 us
* With the 1.8 V rail late the DAC's legs come up at once and pull IBPA well past 10 uA for a few
* us; the tail and the clamp reference followed, and the outputs reached 2.8 V at ss_cold.
* res_high_po, 1,231 squares: xhigh poly is slow in ngspice and can settle on a false operating point.
XRF IBPA IBF VSS sky130_fd_pr__res_high_po w=0.35 l=431

* bias gate follows the rail
* 5.4 pF to VDD against about 0.5 pF to ground, so the tail's gate rides up with VDD on a rail
* ramp instead of lagging it, which had the tail run 2.6 times its current.
XCB IBF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=90

* tail mirror, ten units of the diode for 100 uA
XMPT TAIL IBF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=10
+ ad=5.8 as=6.96 pd=42.9 ps=51.48

* input pair
* W/L 240 keeps the pair near weak inversion for gain, and 240 um2 of gate a device holds the pair's
* offset sigma near 1.1 mV. OUTP is the INN-side drain so that OUTP - OUTN follows INP - INN.
XMPA OUTN INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 nf=16
+ ad=34.8 as=39.15 pd=244.6 ps=275.2
XMPB OUTP INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 nf=16
+ ad=34.8 as=39.15 pd=244.6 ps=275.2

* loads, about 18 kohm for 0.9 V at 50 uA
XRA OUTN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=77
XRB OUTP VSS VSS sky130_fd_pr__res_high_po w=1.41 l=77

* output clamp reference, CLAMP about 1.25 times the output common mode
* One unit of the diode (10 uA), less the 2.5 uA that MR carries, into seven load units' length (one resistor), so that
* CLAMP follows the loads and the tail over corners. MR sits a VSG below CLAMP on CGATE.
XMPC CLAMP IBF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XRC CLAMP VSS VSS sky130_fd_pr__res_high_po w=1.41 l=540
XMR CGATE CGATE CLAMP CLAMP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* MR's sink, a quarter unit mirrored through an NMOS diode
XMPS NREF IBF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND NREF NREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS CGATE NREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* output clamps to ground
* Eight times MR, each in its own well on its output: at CLAMP an output sinks 20 uA, and a fully
* steered tail lifts it only a few tens of mV above CLAMP. At the 0.9 V common mode they are off.
XMCP VSS CGATE OUTP OUTP sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=4
+ ad=4.64 as=5.57 pd=34.32 ps=41.18
XMCN VSS CGATE OUTN OUTN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=4
+ ad=4.64 as=5.57 pd=34.32 ps=41.18
.ends sevlume_preamp
