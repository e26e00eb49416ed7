Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix that went in.
Figures come from ``signoff sim`` runs on the schematic unless a note says otherwise.

DAC reference leg in triode at ff_hot
   A plain diode at the top of the reference cascode put the reference mirror's drain near 1.28 V at
   ff_hot (VDD18 at 1.98 V), above the mirror's own VGS, so the reference cascode left saturation and its
   mirror drain sat 0.12 to 0.19 V below the other legs'. No unit size served both ff_hot and the drain
   headroom at ss_cold. A source follower (W=10 L=1, biased by a 17-unit leg) now lifts IREF one VGS above
   the gate line, and 5.4 pF on IREF compensates the second pole it adds.

DAC current high at low codes
   With the IDAC node near the 5 V rail the cascodes hold 3.5 V or more, and the kit model adds
   drain-to-bulk current. Code 0 read 0.7 % high at tt and 1.4 % at ff_hot, and the 3 kOhm bias at
   ff_hot came out 1.47 % above 1.0 V/rsens, so the noise and loop benches refused to give a figure there.
   The cause was impact ionisation in the one code cascode that held the whole drop. A shield cascode
   on the summed output, its gate at two thirds of VDD from a res_high_po divider, now takes the top 2.2
   to 2.7 V. The current at the nominal code is within 0.2 % at every corner and code checked (dac bench,
   err_code*_pct). A first shield bias taken from a leg of the mirror gate line copied that line's ringing
   after a code step onto the shield gate and slowed settling, so the divider replaced it.

Negative Pclm in the DAC unit at ss
   The unit mirror (W = 0.75 um) sat on the lower width edge of its model bin, and the ss corner narrows
   it further, so the model's channel-length modulation term came out negative and was dropped. signoff's
   start-up file sets ng_nomodcheck, which hides the message, and it showed only in a plain ngspice run.
   The unit is now W = 0.8 um, L = 16 um, the same ratio.

Comparator hysteresis
   The first StrongARM drove its NAND latch directly. The latch loaded the two StrongARM outputs
   unequally according to the state it held, and the trip point after a high decision differed from the
   one after a low decision by more than 0.5 mV. Two small inverters on each side now give the same load
   whatever the last decision was.

Op-amp input pair pushed into triode
   At ff_hot with 3 kOhm (VS at 4.75 V) the long-L PMOS mirror loads needed 1.29 V of VSG, which left the
   NMOS pair without drain headroom. The loads went to L = 2 um, W = 800 um (VSG about 1.0 V), and later
   to L = 4 um, W = 1600 um at the same ratio for flicker noise.

False unity crossing of the loop gain
   A nulling resistor of about 2.4 kOhm put a plateau of the loop gain above 0 dB and a second unity
   crossing near 100 MHz. About 0.7 kOhm with a 144 pF Miller capacitor removed it.

Phase margin lost with the larger tail
   Raising the tail from 400 to 600 uA for noise, with the same 144 pF Miller capacitor, took the phase
   margin at ff_hot to 39.8 deg. The Miller capacitor now scales with the tail, 223 pF, and the loop bench
   reads 51.1 deg at ff_hot.

Bias noise of the op-amp
   The tail and the second-stage sink were first mirrored by 30 and 20 from a small NMOS diode, and the
   output noise read 51.7 pA/rtHz. The tail current noise reaches VF through the input pair's gate
   capacitance, which sits between VF and the tail since the pair's body is tied to its sources.
   About 30 pF of the pair's gate capacitance, 23.6 pF of it gate to source, runs from VF to the tail,
   and the tail follows VS. With VF floating on CF this multiplies the VF-side device's noise by
   1 + Cgg/CF and lets the tail current noise into VS as i_t/(2 gm) times Cgg/CF. Three recorded attempts
   (noise bench, in_pa at 1 kOhm): a filtered tail gate (a PMOS pseudo-resistor onto 20 pF, bypassed by a
   PMOS while SWB is low so that start-up stays fast) took tt from 10.58 to 5.17 pA/rtHz; CF at 40 pF with
   longer mirror loads gave 4.06 at tt and 5.43 at ff_hot; CF at 99 pF, a 600 uA tail and a 223 pF Miller
   capacitor gave 3.45 at tt, 2.76 at ss_cold and 4.45 at ff_hot. The last is installed. CF is then five
   times the plan's 20 pF, RREF CF is 2.5 us, and VF gets four time constants in each 10 us decision
   slot instead of eight; the design review records this change.

Tail starved at start-up
   The pseudo-resistor alone left the tail unbiased after the rails came up, and VR was 0.55 V instead of
   1.35 V at 150 us. An NMOS bypass then let its source junction pull the filtered line down through the
   pseudo-resistor. The bypass is now a PMOS (W = 80 um, gated by SWB) in the pseudo-resistor's n-well; at
   W = 10 um it was subthreshold at ss_cold and start-up took 105 us.

Noise analysis did not converge
   VF hangs on the pseudo-resistor, so every operating point needs gmin stepping. The noise bench gives
   its input source an AC value and raises itl1.

Slow headroom sweep
   With the switch open each DC point of the sweep went through gmin stepping and the sweep took eight
   minutes. The headroom bench closes the switch, which gives the same DC result.

Clock edges counted twice in the calibration bench
   At ss_cold the search ran one period a bit and finished at code 255. The XSPICE bridge into the logic
   reads an input between its two thresholds as unknown, and Icarus takes a step from 0 to unknown as a
   rising edge, so a clock edge at 1.62 V crossed the band slowly enough to count twice. The bridge now
   has one threshold at 0.8 V.

Unsettled trial codes with the larger CF
   With CF at 99 pF, VF still moved 18 mV (about 2 LSB at 3 kOhm) when the comparator was strobed one
   period after a 64 LSB trial step, since RREF works into CF and the pair's gate capacitance. A 2045 Ohm
   sensor, whose code sits a quarter LSB above 64, calibrated to code 63 (4.75 mV error at tt). The logic
   now waits two periods after each trial code before the strobe (TRIAL_CYCLES), so a search takes 30
   periods instead of 23 and the same sensor ends at code 64 (1.45 mV). The row
   calibrated_drop_boundaries holds three such sensors.
