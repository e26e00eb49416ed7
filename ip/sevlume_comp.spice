* sevlume comparator, StrongARM latch and NAND set-reset latch on the 1.8 V rail
.subckt sevlume_comp VDD18 VSS INP INN CLK OUT

* slow internal clock, about 25 kOhm into 0.3 pF, 7 ns
* The kit buffer's 0.3 ns edge coupled through the precharge gates and lifted DP and DN 0.2 V
* over the rail; on a slow edge the tail is on before the precharge devices are off.
XRCK CLK CLKI VSS sky130_fd_pr__res_high_po w=0.35 l=33
XCCK CLKI VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* clocked tail
XMT TAIL CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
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

* precharge while CLK is low, on the slow clock
XMRXP XP CLKI VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRXN XN CLKI VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRDP DP CLKI VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRDN DN CLKI VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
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
* narrow, so that little channel charge falls on SETMID as OUTB turns it off
XMS4 SETMID OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR1 OUTB RESETB VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 OUTB OUT VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 OUTB RESETB RESETMID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* narrow, as XMS4
XMR4 RESETMID OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* edge capacitors, 20 to 40 fF
* Each divides the charge that a neighbour's edge couples onto a node: XP rising at precharge
* lifted XN, and SETMID, floating once OUTB fell, dipped 0.2 V below ground.
XCDP DP VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCDN DN VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCXP XP VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCXN XN VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCSM SETMID VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCRM RESETMID VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCSB SETB VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCRB RESETB VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCO OUT VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCOB OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
.ends sevlume_comp
