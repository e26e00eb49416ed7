* sevlume_dac: 8-bit binary NMOS current DAC with bias legs

* Unit current Iu = 10 uA / 34. A unit mirror is two W=0.75 L=15 devices in
* series (W/L = 1/40, 22.5 um2 of gate). Every leg is k units (m=k, with
* mult=k so that the kit's mismatch draw scales as one k-unit device).
* Every cascode runs 4 um / 1 um of width per unit, so all cascodes carry the
* same current density and every mirror drain sits at VDD18 - VGS(cascode).

.subckt sevlume_dac VDD VDD18 VSS IREF B0 B1 B2 B3 B4 B5 B6 B7 BH IDAC IBOP IBPA

* reference leg, 34 units
* The mirror gate is not tied to IREF directly. At ff_hot a cascode held
* at 1.98 V puts the mirror drain above the mirror's own VGS, so a plain
* diode at the top would push the reference cascode into triode. The
* follower XF lifts IREF one VGS above the gate line instead.
XCR IREF VDD18 dref VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=34 mult=34 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1 dref gate sref VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=34 mult=34 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMR2 sref gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=34 mult=34 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* gate line follower
XF VDD IREF gate VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XFB1 gate gate sfb VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=17 mult=17 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XFB2 sfb gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=17 mult=17 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* reference loop compensation
* IREF is a high-impedance node driving the follower into the
* mirror gates (about 30 pF); 5.4 pF of MIM here keeps the loop's second pole above its
* unity-gain frequency. It can sit over the mirror array.
XCC1 IREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC2 IREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC3 IREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* fixed leg, 102 units (30 uA)
XCX IDAC VDD18 dfix VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=102 mult=102 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX1 dfix gate sfix VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=102 mult=102 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMX2 sfix gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=102 mult=102 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* bit 0, 1 unit
XC0 IDAC B0 d0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM01 d0 gate s0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM02 s0 gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* bit 1, 2 units
XC1 IDAC B1 d1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11 d1 gate s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=2 mult=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM12 s1 gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=2 mult=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* bit 2, 4 units
XC2 IDAC B2 d2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM21 d2 gate s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=4 mult=4 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM22 s2 gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=4 mult=4 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* bit 3, 8 units
XC3 IDAC B3 d3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM31 d3 gate s3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=8 mult=8 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM32 s3 gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=8 mult=8 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* bit 4, 16 units
XC4 IDAC B4 d4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM41 d4 gate s4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=16 mult=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM42 s4 gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=16 mult=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* bit 5, 32 units
XC5 IDAC B5 d5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM51 d5 gate s5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=32 mult=32 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM52 s5 gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=32 mult=32 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* bit 6, 64 units
XC6 IDAC B6 d6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=64 mult=64 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM61 d6 gate s6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=64 mult=64 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM62 s6 gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=64 mult=64 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* bit 7, 128 units
XC7 IDAC B7 d7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=128 mult=128 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM71 d7 gate s7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=128 mult=128 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM72 s7 gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=128 mult=128 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* half-unit leg
* Two unit stacks in series (L = 60 um) give half the unit current from the
* same drawn device, so it tracks the unit better than a new geometry would.
* Its cascode is two unit cascodes in series, which keeps the cascode's
* current density and so its mirror drain lands with the others.
XCH1 IDAC BH chm VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH2 chm BH dh VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH1 dh gate sh1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMH2 sh1 gate sh2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMH3 sh2 gate sh3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMH4 sh3 gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* op-amp bias leg, 34 units (10 uA)
XCO IBOP VDD18 dop VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=34 mult=34 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1 dop gate sop VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=34 mult=34 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMO2 sop gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=34 mult=34 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* preamp bias leg, 34 units (10 uA)
XCP IBPA VDD18 dpa VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=34 mult=34 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 dpa gate spa VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=34 mult=34 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMP2 spa gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=15 m=34 mult=34 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* wire
Cgate gate VSS 200f
Cidac IDAC VSS 150f
Cref IREF VSS 50f

.ends
