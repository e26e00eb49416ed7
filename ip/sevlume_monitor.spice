* sevlume sensor monitor, loop dropout (OPEN) and sensor node short (SHORT)
.subckt sevlume_monitor VDD VDD18 VSS OUT X IBMON OPEN SHORT

* bias, IBMON (4 DAC units, 1.18 uA) mirrored 1:1 into each leg
* L 8 keeps the mirror's output conductance low at a few uA; VSG near 1.3 V.
XMPD IBMON IBMON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR VREFS IBMON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT TAIL IBMON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPL DSHORT IBMON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN NDIODE IBMON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* short threshold, 1.18 uA into about 265 kOhm, 0.31 V at tt
* A resistor rather than a device threshold: the kit's 5 V NMOS threshold moves by about 0.4 V
* over the corners, wider than the 0.15 to 0.5 V window, while this reference moves with the
* poly sheet (-15 to +14 %) and its temperature coefficient only. Three segments of the DAC's
* divider unit.
XRS1 VREFS RS1 VSS sky130_fd_pr__res_high_po w=0.35 l=87
XRS2 RS1 RS2 VSS sky130_fd_pr__res_high_po w=0.35 l=87
XRS3 RS2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=87

* short comparator, PMOS pair (inputs near 0 V), n-well on its tail
* OUT sees only this gate, about 50 fF against the sensor's 20 pF.
* 16 um2 a device for a few mV of offset sigma, small against the window.
XMPA SCOMP OUT TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB SMIRROR VREFS TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNA SCOMP SMIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB SMIRROR SMIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gain stage, the mirror diode's W/L so that it balances MPL's 1.18 uA
* An eighth of the diode's area. When OUT falls fast (a sensor that shorts) SCOMP rises within
* 100 ns, and the channel charge of a w 2, l 8 device pulled DSHORT 12 mV above a 5.5 V rail,
* past the gate rating of the stage behind it.
XMNS SCASC SCOMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gain stage cascode, gate on the 1.8 V rail
* A short pulls OUT down in nanoseconds and kicks SCOMP 0.19 V below ground through the pair, while
* DSHORT still sits at VDD: XMNS saw 5.69 V from gate to drain at ff_hot. The cascode keeps XMNS's
* drain near 1 V.
XMNC DSHORT VDD18 SCASC VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dropout sense, a 1/100 replica of M6 on X against an eighth of IBMON
* In regulation the replica would carry about 2 uA, fourteen times the sink, so it sits in
* triode and DOPEN is near VDD. In dropout VDD - X falls under 6 mV, the replica turns off
* and the sink pulls DOPEN down. Its gate adds about 0.2 pF to X, which carries CC (223 pF).
XMRO DOPEN X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNN NDIODE NDIODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO DOPEN NDIODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* down-shift, 5 V devices on the 1.8 V rail, straight from DOPEN and DSHORT
* Thick oxide takes the 0 to 5.5 V gate, and the drains never leave 0 to VDD18, so the
* kit buffer behind sees 1.8 V logic. The PMOS is wide for VSG = 1.62 V at ss_cold.
* There is no 5 V inverter between: each one's channel charge, as its input switched, lifted
* the node before it a few mV above a 5.5 V rail.
XMPOS OPEN DOPEN VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNOS OPEN DOPEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPSS SHORT DSHORT VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNSS SHORT DSHORT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detector node capacitors, about 100 fF each
* X rises to VDD in nanoseconds when the sensor opens, and XMRO's gate-drain capacitance lifted DOPEN
* 51 mV above a 5.5 V rail before the sink pulled it down. The sink's 0.15 uA still swings DOPEN in
* about 3 us, far inside the logic's 80 us filter.
XCD DOPEN VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCS DSHORT VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends sevlume_monitor
