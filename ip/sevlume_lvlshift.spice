* sevlume level shifter, 1.8 V logic to the 5 V switch gate
.subckt sevlume_lvlshift VDD VDD18 VSS IN OUTB

* slow input edges, about 5 ns each
* A pull-down turns off slowly and so after the other side has turned on: its node is then carried
* up by the load rather than left floating, and a fast gate edge no longer couples it below ground.
XRIN IN INS VSS sky130_fd_pr__res_high_po w=0.35 l=27
XCIN INS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRGB INB GB VSS sky130_fd_pr__res_high_po w=0.35 l=27
XCGB GB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* complement at 1.8 V
XMPI INB INS VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI INB INS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* pull-downs
* Wide against the long PMOS loads, so that a 1.62 V gate at -40 C still wins.
XMNA SHA INS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
XMNB SHB GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

* cross-coupled loads
XMPA SHA SHB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB SHB SHA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* restoring currents, a few uA toward mid-rail
* The high side then rests a few mV below VDD and the low side above ground, so that the gate
* edges of the pull-downs do not carry either past the rails.
XMUA SHA VDD18 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=12 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMUB SHB VDD18 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=12 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDA SHA VDD18 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDB SHB VDD18 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter at 5 V
XMPO OUTB SHB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO OUTB SHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* edge capacitors
* About 0.39 pF on each side divides the charge that a pull-down's gate-drain capacitance
* couples in as it turns off. Without them SHA dipped to -0.65 V on each release edge and put
* 5.66 V on XMPB's gate (6.0 V on a 5.5 V rail).
XCSA SHA VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCSB SHB VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.ends sevlume_lvlshift
