* sevlume comparator, StrongARM latch and NAND set-reset latch on the 1.8 V rail
.subckt sevlume_comp VDD18 VSS INP INN CLK OUT

* clocked tail
XMT TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16

* input pair
* 4 x 0.5 um gives about 3.4 mV of pair offset sigma, which the preamp gain divides down.
XMA DP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
XMB DN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16

* cross-coupled latch
XMNP XP XN DP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNN XN XP DN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPP XP XN VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN XN XP VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge while CLK is low
XMRXP XP CLK VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRXN XN CLK VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRDP DP CLK VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRDN DN CLK VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* isolation inverters
* The latch loads XP and XN differently with the state it holds, which gave a few mV of hysteresis.
* Two inverters a side give the StrongARM the same load whatever the last decision was.
XMIP1 XPI XP VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN1 XPI XP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP2 SETB XPI VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN2 SETB XPI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP3 XNI XN VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN3 XNI XN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP4 RESETB XNI VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN4 RESETB XNI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* set-reset latch
* SETB falls when INP wins, which sets OUT. Both NAND inputs rest high during precharge, so OUT holds.
XMS1 OUT SETB VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 OUT OUTB VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 OUT SETB SETMID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 SETMID OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1 OUTB RESETB VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 OUTB OUT VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 OUTB RESETB RESETMID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 RESETMID OUT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire
CWXP XP VSS 2f
CWXN XN VSS 2f
CWO OUT VSS 5f
.ends sevlume_comp
