* sevlume_dac: 8-bit binary NMOS current DAC with bias legs

* Unit current Iu = 10 uA / 34. A unit mirror is two W=0.8 L=16 devices in
* series (W/L = 1/40, 25.6 um2 of gate). Every leg is k units (m=k, with
* mult=k so that the kit's mismatch draw scales as one k-unit device).
* Every cascode runs 4 um / 1 um of width per unit, so all cascodes carry the
* same current density and every mirror drain sits at VDD18 - VGS(cascode).
* W=0.8 rather than 0.75: at ss the kit narrows W=0.75 until the bin's
* channel-length-modulation term goes negative (Pclm < 0), which ngspice
* then drops from the model. 0.8 / 16 keeps the ratio and stays valid.
* The code legs sum on SUM, under one shield cascode to IDAC.

.subckt sevlume_dac VDD VDD18 VSS IREF B0 B1 B2 B3 B4 B5 B6 B7 BH IDAC IBOP IBPA IBMON

* reference leg, 34 units
* The mirror gate is not tied to IREF directly. At ff_hot a cascode held
* at 1.98 V puts the mirror drain above the mirror's own VGS, so a plain
* diode at the top would push the reference cascode into triode. The
* follower XF lifts IREF one VGS above the gate line instead.
XCR IREF VDD18 dref VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=34 mult=34 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1 dref gate sref VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=34 mult=34 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMR2 sref gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=34 mult=34 ad=0.232 as=0.232 pd=2.18 ps=2.18

* gate line follower
XF VDD IREF gate VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XFB1 gate gate sfb VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=17 mult=17 ad=0.232 as=0.232 pd=2.18 ps=2.18
XFB2 sfb gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=17 mult=17 ad=0.232 as=0.232 pd=2.18 ps=2.18

* reference loop compensation
* The dominant pole is IREF. The second is the gate line, the follower's 1/gm into about 30 pF of
* mirror gates and 10 pF of drawn wiring, near 0.35 MHz at ff_hot: under the unity-gain
* frequency, where it left 40 deg of margin. RZ puts a zero near it (1/(2 pi RZ CC), about
* 0.4 MHz). Longer, the gain above the zero passes 0 dB at ss_cold; shorter, the zero sits above
* the crossing at ff_hot.
* 75 um of res_high_po, about 70 kOhm, in two segments that fit the first band
XRZ1 IREF rz VSS sky130_fd_pr__res_high_po w=0.35 l=37.5
XRZ2 rz cz VSS sky130_fd_pr__res_high_po w=0.35 l=37.5
* 5.4 pF, over the mirror array
XCC1 cz VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC2 cz VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC3 cz VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* fixed leg, 102 units (30 uA)
XCX SUM VDD18 dfix VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=102 mult=102 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX1 dfix gate sfix VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=102 mult=102 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMX2 sfix gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=102 mult=102 ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit 0, 1 unit
XC0 SUM B0 d0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM01 d0 gate s0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM02 s0 gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit 1, 2 units
XC1 SUM B1 d1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11 d1 gate s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=2 mult=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM12 s1 gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=2 mult=2 ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit 2, 4 units
XC2 SUM B2 d2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM21 d2 gate s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=4 mult=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM22 s2 gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=4 mult=4 ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit 3, 8 units
XC3 SUM B3 d3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM31 d3 gate s3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=8 mult=8 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM32 s3 gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=8 mult=8 ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit 4, 16 units
XC4 SUM B4 d4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM41 d4 gate s4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=16 mult=16 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM42 s4 gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=16 mult=16 ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit 5, 32 units
XC5 SUM B5 d5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM51 d5 gate s5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=32 mult=32 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM52 s5 gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=32 mult=32 ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit 6, 64 units
XC6 SUM B6 d6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=64 mult=64 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM61 d6 gate s6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=64 mult=64 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM62 s6 gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=64 mult=64 ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit 7, 128 units
XC7 SUM B7 d7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=128 mult=128 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM71 d7 gate s7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=128 mult=128 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM72 s7 gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=128 mult=128 ad=0.232 as=0.232 pd=2.18 ps=2.18

* half-unit leg
* One unit stack whose current two matched cascodes share: XCH into SUM under
* BH, XCD into VDD18, always on. With BH high each takes half the unit; with
* BH low XCD takes it all, so dh and the midpoint are driven in every state.
* A series stack of two units (L = 64 um) under a cascode left its inner
* nodes floating with BH low, and the extracted one read 7 V during the rail
* ramp (design notes, "Half-leg midpoint in the drawn DAC at ss_cold").
* Each cascode is half a unit cascode (w 2), so at half the unit current it
* keeps the others' current density and dh lands with the other drains.
XCH SUM BH dh VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCD VDD18 VDD18 dh VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH1 dh gate sh VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMH2 sh gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 ad=0.232 as=0.232 pd=2.18 ps=2.18

* shield cascode
* IDAC sits up to VDD - 0.75 V (4.75 V at 5.5 V). Across one cascode that is
* 3.5 V or more, and the kit's impact ionisation then adds drain-to-bulk
* current: +0.7 % at code 0 at tt, +1.4 % at ff_hot. The shield takes the
* top of that drop: its gate at 2/3 VDD holds SUM 1.5 to 2.3 V, so neither
* device sees more than about 2.7 V. At full scale into the 1.14 x load at
* ss_cold it falls into triode and SUM stays near 1.4 V, clear of the code
* cascodes.
* 32 / 1.5: low VGS at 105 uA, L clear of the bin edges
XS IDAC SHIELD SUM VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* shield bias divider, 2/3 VDD
* A plain divider and not a mirrored leg: a leg off the gate line carried
* the gate line's ringing after a code step onto SHIELD and slowed settling.
* Six equal segments, 2 over 4, about 9.5 uA at 5 V.
XRB1 VDD rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=87
XRB2 rb1 SHIELD VSS sky130_fd_pr__res_high_po w=0.35 l=87
XRB3 SHIELD rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=87
XRB4 rb3 rb4 VSS sky130_fd_pr__res_high_po w=0.35 l=87
XRB5 rb4 rb5 VSS sky130_fd_pr__res_high_po w=0.35 l=87
XRB6 rb5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=87

* op-amp bias leg, 34 units (10 uA)
XCO IBOP VDD18 dop VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=34 mult=34 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1 dop gate sop VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=34 mult=34 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMO2 sop gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=34 mult=34 ad=0.232 as=0.232 pd=2.18 ps=2.18

* preamp bias leg, 34 units (10 uA)
XCP IBPA VDD18 dpa VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=34 mult=34 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 dpa gate spa VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=34 mult=34 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMP2 spa gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=34 mult=34 ad=0.232 as=0.232 pd=2.18 ps=2.18

* sensor monitor bias leg, 4 units (1.18 uA)
* The monitor mirrors it 1:1 into five legs, so four units keep its whole draw near 6 uA.
XCM IBMON VDD18 dmon VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMM1 dmon gate smon VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=4 mult=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMM2 smon gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=16 m=4 mult=4 ad=0.232 as=0.232 pd=2.18 ps=2.18

.ends
