* Sevlume current-source core

.subckt sevlume_core VDD VSS VREFDAC OUT SWB IBOP X

* op-amp: two stages, NMOS input, (+) on VF, (-) on VS, output VG
* X, the first stage's output, is a port for the sensor monitor's dropout sense.
* The op-amp is written out in the core rather than as a subcircuit, so its inner nets (NTAIL,
* NSINK) have the same names in the schematic and in the flat extracted core, where the benches
* reach them.

* bias reference, 10 uA sunk by the DAC
XMPB IBOP IBOP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPM NBIAS IBOP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS diode, large area for flicker
XMNB NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* tail filter, corner near 40 Hz
* The x60 tail mirror multiplies the bias chain's noise, and through the pair's gate
* capacitance on the floating VF the tail's noise reaches the output, so the tail gate is
* filtered onto the tail device's own gate, about 40 pF. The filter resistor is four NMOS in weak-inversion triode whose
* gates sit one replica VGS above NBIAS, so its conductance is (I_rep/UT)(S/S_rep), about
* 100 MOhm, at every corner. A held tail gate would keep its trim-temperature voltage.
XPT1 NBIAS TGATE TF1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPT2 TF1 TGATE TF2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPT3 TF2 TGATE TF3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPT4 TF3 TGATE NTAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail filter gate replica, 78 nA, W/L 300 times the four-device string
XPTR TGATE TGATE NBIAS VSS sky130_fd_pr__nfet_g5v0d10v5 w=38 l=3 nf=1 ad=11.02 as=11.02 pd=76.58 ps=76.58
XPTS1 TGATE IBOP TS1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPTS2 TS1 IBOP TS2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPTS3 TS2 IBOP TS3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPTS4 TS3 IBOP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail filter bypass, closed while SWB is low (reset and calibration)
* The filter resistor alone would take milliseconds to charge NTAIL at start-up. The bypass
* is a PMOS in NBIAS's n-well, so it adds no junction to the substrate on NTAIL; the NMOS
* string's own junctions leave NTAIL 1.5 mV low at ff_hot, about 1 % of the tail current.
* With its gate at 0 V and VSG near |VTP| it conducts in weak inversion; w 80 lets start-up
* settle in under 30 us at ss_cold.
XBYP NTAIL SWB NBIAS NBIAS sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=84.64 ps=84.64

* tail, 60 units, 600 uA: the pair's thermal noise sets the 125 C figure
XMNT TAIL NTAIL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2400 l=8 nf=60 ad=696 as=696 pd=4834.8 ps=4834.8

* input pair, 300 uA a side in moderate inversion, 15,000 um2 of gate each
* About 30 pF of gate capacitance runs from VF to TAIL, which follows VS, so the
* VF-side device's noise reaches VS multiplied by 1 + Cgg/CF (see CF).
* Each device sits in its own p-well over deep n-well, and the p-well is tied to TAIL.
* With the body on the substrate the gate-to-body capacitance would load VF to ground
* against CF (which returns to VDD), so the current after release would move with VDD.
XM1 DIODE VS TAIL TAIL sky130_fd_pr__nfet_g5v0d10v5 w=5000 l=3 nf=50 ad=1450 as=1450 pd=10029 ps=10029
XM2 X VF TAIL TAIL sky130_fd_pr__nfet_g5v0d10v5 w=5000 l=3 nf=50 ad=1450 as=1450 pd=10029 ps=10029

* mirror load
* L 4 um at the W/L of the former 2 um load: the same VSG, so the pair keeps its drain
* headroom at ff_hot with VS near 4.9 V, and four times the area for flicker.
XM3 DIODE DIODE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1600 l=4 nf=32 ad=464 as=464 pd=3218.56 ps=3218.56
XM4 X DIODE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1600 l=4 nf=32 ad=464 as=464 pd=3218.56 ps=3218.56

* second stage, 200 uA, the size of M3 (X sits 45 mV above DIODE, 0.1 mV of offset)
XM6 VG X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1600 l=4 nf=32 ad=464 as=464 pd=3218.56 ps=3218.56

* output sink, 20 units, low overdrive so that OUT reaches 0.25 V
* Its gate NSINK is fed from NBIAS through a filter like the tail's and driven from X through
* CK, so the sink pushes when M6 lets go. With a fixed 200 uA sink, a fast step of VF cut M6 off
* and CC dragged OUT the wrong way: VR reached 2.26 V at 3 kOhm on the first trial and 2.2 V
* while the rails ramped.
XM7 VG NSINK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=800 l=8 nf=20 ad=232 as=232 pd=1611.6 ps=1611.6
XCK X NSINK sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4

* sink gate filter and its bypass, as for the tail
* The bypass is sized between two failures. At w 80 it shunted the coupling from X and the phase
* margin with the switch closed fell to 53.7 deg at ff_hot. At w 1, l 4 and up to W/L 30 it could
* not hold NSINK against the charge CK pumps in, and with the 1.8 V rail late the loop stayed in a
* large swing through the search. Of the sizes tried, W/L 40 was the smallest that ran clean at tt;
* w 40 doubles it.
XPK1 NBIAS TGATE SF1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPK2 SF1 TGATE SF2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPK3 SF2 TGATE SF3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPK4 SF3 TGATE NSINK VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBYK NSINK SWB NBIAS NBIAS sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=42.32

* Miller capacitor, 223 pF, and nulling resistor (about 600 ohm)
* CC grows with the tail current to hold GBW near 3 MHz at ff_hot. With the pushing sink the
* second stage's transconductance is higher, so RZ is shorter than before; at 700 ohm the zero
* fell low enough at ss_cold to lift the loop gain into a plateau near 0 dB.
XCC X ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=124
XRZ ZERO VG VSS sky130_fd_pr__res_high_po w=5.73 l=6

* current source MCS, n-well on VS
* gate stays near 0.4 V at 1.05 mA, VSD 0.4 V, ss_cold
XMCS OUT VG VS VS sky130_fd_pr__pfet_g5v0d10v5 w=2000 l=0.5 nf=40 ad=580 as=580 pd=4023.2 ps=4023.2

* RFB, two 5 k units in parallel
* one unit everywhere: w 5.73, l 86.99 gives 5.000 k at tt including the head
XRFB1 VDD VS VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRFB2 VDD VS VSS sky130_fd_pr__res_high_po w=5.73 l=86.99

* RREF, five units in series
XRREF1 VDD REF1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRREF2 REF1 REF2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRREF3 REF2 REF3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRREF4 REF3 REF4 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRREF5 REF4 VREFDAC VSS sky130_fd_pr__res_high_po w=5.73 l=86.99

* VF filter
* The switch, the pseudo-resistor and its gate replica share one n-well tied to VREFDAC, so
* every junction on VF sits near zero bias and nothing drains VF with the switch open.
* The pseudo-resistor is eight PMOS in weak-inversion triode. Their gates sit one replica
* VSG below VREFDAC, so the conductance is (I_rep/UT)(S/S_rep), about 2.3 GOhm at tt, and VF
* tracks VREFDAC with a time constant of 0.3 to 0.8 s over the corners. Bare diodes conduct less than gmin
* and would hold VF at its trim-temperature value.
XPS1 VREFDAC PGATE PS1 VREFDAC sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPS2 PS1 PGATE PS2 VREFDAC sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPS3 PS2 PGATE PS3 VREFDAC sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPS4 PS3 PGATE PS4 VREFDAC sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPS5 PS4 PGATE PS5 VREFDAC sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPS6 PS5 PGATE PS6 VREFDAC sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPS7 PS6 PGATE PS7 VREFDAC sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPS8 PS7 PGATE VF VREFDAC sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSW VF SWB VREFDAC VREFDAC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pseudo-resistor gate replica, 8 nA, W/L 5,800 times the eight-device string
* Its 8 nA comes out of VREFDAC and so through RREF; the calibration trims it with the rest.
XPSR PGATE PGATE VREFDAC VREFDAC sky130_fd_pr__pfet_g5v0d10v5 w=360 l=3 nf=12 ad=104.4 as=104.4 pd=726.96 ps=726.96
XPSS1 PGATE NBIAS PSS1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPSS2 PSS1 NBIAS PSS2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPSS3 PSS2 NBIAS PSS3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPSS4 PSS3 NBIAS PSS4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPSS5 PSS4 NBIAS PSS5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPSS6 PSS5 NBIAS PSS6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPSS7 PSS6 NBIAS PSS7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPSS8 PSS7 NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CF, 200 pF, top plate on VF, bottom plate on VDD
* The pair's gate capacitance (about 30 pF, to TAIL) multiplies the VF-side device's noise by
* 1 + Cgg/CF, so CF is the cheapest noise lever left: 99 pF read 4.46 pA/rtHz at ff_hot, 200 pF
* reads 4.27. RREF CF is then 5 us, and the logic gives each trial code four periods.
XCF VF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=111

.ends sevlume_core
