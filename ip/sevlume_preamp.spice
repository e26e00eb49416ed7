* sevlume preamp, PMOS pair with poly loads on the 5 V rail
.subckt sevlume_preamp VDD VSS INP INN OUTP OUTN IBPA

* bias diode, 10 uA from IBPA
XMPD IBPA IBPA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail mirror, ten units of the diode for 100 uA
XMPT TAIL IBPA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=10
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

* wire
CWT TAIL VSS 20f
CWP OUTP VSS 20f
CWN OUTN VSS 20f
.ends sevlume_preamp
