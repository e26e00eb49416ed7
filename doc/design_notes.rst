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

Headroom bench blind at the worst-headroom crossing
   The headroom sweep forced the sensor node from 0.3 V upwards. With resistors high at 125 C and 4.5 V,
   VS sits near 1.5 V at 1.0 mA, so VSD never reached 1.2 V, the measure found no point and the bench gave
   no figure at tt and ss in that crossing. The sweep now starts at 0 V, and both points read under
   2e-5 %. The figure at the locked corners did not move (2.7e-6 % at tt).

VF filter too fast on the first sizing
   The first defined pseudo-resistor ran its replica at 31 nA and gave VF a time constant of 66 ms at tt
   (track bench), below the 0.1 s the plan asks for so that the DAC and RREF noise stay filtered far below
   10 kHz. The replica now runs at 8 nA from eight long NMOS in series, and the time constant is 0.17 to
   0.34 s over the corners.

Model bins for the long bias devices
   A 5 V PMOS of L = 84 um has no model bin (the longest is 20 um), and W = 0.42 um sits on the lower
   width edge, where the ss corner's narrowing leaves the bin. The replica sinks are series strings of
   W = 0.5, L = 16 um devices and the filter strings use W = 0.5, L = 3 um, clear of the bin edges.

Start-up clamp that oscillated
   The first fix for the start-up peak was a PMOS clamp on the op-amp output, released by a copy of the
   load current. It never engaged during the ramp (its sink needs NBIAS, which arrives late), and once the
   bias ran it formed a relaxation loop with the tail: the 3 kOhm calibration at tt ended at code 42. It
   was removed.

Start-up peak from the op-amp's second stage
   Holding code 0 while the rails ramp (instead of mid-scale) lowered the ramp's peak only to 2.23 V at
   3 kOhm and tt, and the step to mid-scale for the first trial overshot to 2.26 V. Both came from the
   op-amp: a fast fall of VF made the pair pull X up until M6 cut off, and CC then dragged the output up
   against the fixed 200 uA sink. The sink's gate is now driven from X through 7 pF, so the sink pushes
   when M6 lets go, and the peak is 2.03 to 2.04 V at the three corners.

Loop-gain plateau with the pushing sink
   With the higher second-stage transconductance, the 700 Ohm nulling resistor put the zero low enough at
   ss_cold that the loop gain flattened near 0 dB and crossed at 25 MHz (56.9 deg). Sweeping its length
   (open-switch loop bench, 1 kOhm): 4 um gave 34.8 deg at ff_hot; 5 um 49.3; 5.5 um 55.7; 6 um 61.7 at
   ff_hot and 105.8 at ss_cold, crossing at 11 MHz. 6 um is installed.

Noise margin for the drawn core
   Four attempts at quiet_bias 4.3 pA/rtHz at ff_hot and 1 kOhm (noise bench, schematic, from 4.46):
   CF 150 pF gave 4.33; mirror loads of L = 8 um at the same W/L gave 4.41 and cost the phase margin
   (52.6 deg); an input pair of W = 7500 um gave 4.43; CF 150 pF with a 700 uA tail gave 4.26 but spends
   0.5 mW of the power budget. CF 200 pF gives 4.27 with no power, and is installed. RREF CF is then 5 us,
   so the logic gives each trial code four periods.

Recovery from a large temperature step
   ``make retemp`` trims at 125 C and runs at 27 C with VF starting at its trim value. VR starts at
   1.0608 V, reads 1.0194 V after 2 s and 1.0000 V after 10 s. With VF below VREFDAC the string's far end
   saturates, so the return is slew-limited (about 50 mV/s on 200 pF) rather than exponential. A real
   temperature change moves VREFDAC by under 1 mV/K, far slower than that.

Tail filter capacitor lost in the netlist
   When the tail filter got its defined resistance, the edit of the core netlist dropped the line of the
   20 pF tail-filter MIM (XCT). LVS of the drawn core found two MIM groups where the old schematic had
   three. The filter works onto the tail device's own gate (about 40 pF with its Miller share), with a
   time constant of 4 to 5 ms (track bench on the schematic), so we left the MIM out and corrected the comments.

Latch-up rules on wide fingers
   Magic's LU.2, LU.2.1 and LU.3 flagged about 260 places in the first drawn core: with the schematic's 40
   to 100 um fingers the middle of a finger lay more than 15 um from its guard ring. Fingers are now at
   most 25 um, with the same total W and L; LVS merges the parallel fingers.

Deep n-well ring
   Magic's nwell.4 flagged the n-well ring around the input pair, first because its tap had no licon, then
   because a tap on one side left the far parts of the 360 um ring untied. The ring now has a contacted
   tap all round.

Drawn resistor length
   LVS read RZ as 7.12 um against 7. Magic counts a res_high_po 0.12 um longer than the generator's l, so
   the script draws every resistor 0.12 um shorter and it extracts at the schematic length.

Schematic wire capacitors refused by LVS
   The core's estimated wire capacitors (ideal C elements) cannot be matched, so they were deleted once
   the extracted core became the simulated view.

Headroom sweep on the extracted core
   On the extracted core every point of the headroom sweep went through gmin stepping, and the bench took
   21 minutes at tt, about an hour of CI at three corners; a larger itl2 and half the points did not
   help. The forced sensor node now ramps from 0 to 3.3 V in 1 ms in a transient, which takes 46 s at tt
   on the extracted core and reads 1.2e-4 % (``signoff sim`` on 2026-12-23).

MIM parasitics in Magic's extraction
   Magic counts each MIM unit's met4 top plate over its met3 bottom plate as a parasitic on top of the
   MIM device: 10.7 pF from X to ZERO under CC and 9.7 pF from VF to VDD under CF, plus 6.8 pF from TAIL
   to VDD at the pair's p-well to deep n-well junction. The extracted rows still pass with them; we did
   not raise this as a fault of the tool.

Calibration runs slow on the extracted core
   Magic writes every finger and MIM unit as a device of its own, 1,130 in the core against 56 in the
   schematic, and one calibration run took 140 s at tt instead of about 10 s. With 78 calibration runs
   (the mismatch samples and the boundary codes among them), CI took over 30 minutes. ``make extract``
   now merges parallel fingers and units of equal size into one instance with m=
   (``layout/merge_fingers.py``, 69 instances), and ``signoff/sevlume.toml`` simulates that netlist,
   which keeps every wiring capacitor of the extraction. The calibration of a 1 kOhm part at tt took
   11 s and gave the same code and a drop error of 1.443 mV, as before; noise (3.33 pA/rtHz) and phase
   margin (89.6 deg) at tt were the same too (``signoff sim`` on 2026-12-23).

Tail and sink gates out of the track bench's reach on the extracted core
   The track bench stepped and read the op-amp's filtered gates as xtop.xcore.xopamp.ntail and
   .nsink, as in the schematic. The flat extracted core names them xopamp_ntail and xopamp_nsink, so
   on the extracted core the two current steps landed on floating bench nodes, and tau_s was VF's
   alone; the tail and sink time constants of about 5 us printed there were numerical noise. The
   measurement include now refuses a step under 0.1 mV. The op-amp is now written out inside
   sevlume_core instead of as a subcircuit, so NTAIL and NSINK carry the same names in both views. On
   the extracted core the tail gate returns with 4.1 to 5.2 ms and the sink gate with 2.5 to 3.6 ms,
   and VF with 0.34 to 0.83 s (``signoff sim signoff/sevlume.toml track --corner tt``, then
   ``--corner ss_cold,ff_hot``, 2026-12-23).

Measurements that could pass on a bad input
   Moving the benches' measurements into ``benches/measure/`` and testing them with known signals
   showed ways the old code could pass without a figure: ngspice's vecmax and comparisons skip NaN, an
   ``if`` on a missing vector is false with only a warning, a failed let or meas keeps its old value,
   and the headroom bench printed delta_pct even where the sweep never reached VSD = 0.4 V. None of
   these was hit at any corner. Every measure now starts as NaN, each figure is checked to be finite,
   and a bench prints an error and no figure on a bad input. ``$&`` prints 7 digits, and ``160u``
   parses one rounding step below ``1.6e-4``, so a ``meas at=`` on a run's last point failed; the
   includes pass such times as microsecond text. Meas results keep 7 significant digits, which is
   why one mismatch sample of calibrated_drop_mismatch reads 0.0 mV (VR was 1.0000004 V).

Release step sign
   The plan says the opening switch raises VF, so the current falls. The release bench shows the
   opposite at all three corners: VF falls by 0.06 to 0.13 mV and the current rises about 0.01 %
   (model bench, 2026-12-23). It is well inside the 2 mV budget, and the model takes the signed step.

A DAC slip the locked rows do not see
   With one unit taken out of the bit 6 leg (63 units instead of 64), both the model and the transistors
   moved to code 239.5 at 1 kOhm, with drop errors of 1.44 and 1.34 mV, and agree_pct stayed at
   0.0019 %: the calibration trims the slip out at the sensors the rows use. Our row model_dac_dnl
   (worst DNL of the DAC law the model takes, at most 0.5 LSB) reads 1.01 to 1.02 LSB on it and
   catches it. With mismatch the DNL reaches 0.47 LSB at ss_cold (``make model-sweep``), so a sampled
   version of that row would sit near its limit.

Logic bench races and an Icarus string bug
   A strobe or RSTSW check on the same clock edge as a code change could miss it, so both checks look
   1 ns after the edge. Icarus 13 returns an empty string from a conditional expression of strings in a
   function; the bench uses if and else there.

Sink bypass too weak with the 1.8 V rail late
   With the 1.8 V rail and reset 200 us behind the 5 V rail, a 3 kOhm part at tt ended 146 mV high
   (crossings, on the circuit that signed off). The bypass of review F1 (w 1, l 4) could not hold
   NSINK against the charge CK pumps in: the bypass conducts harder when NSINK rises above NBIAS than
   when it falls below, so a large swing of X drags NSINK down, the sink weakens and the swing goes on.
   We tried eight other sizes at l 0.5 or 1 (``signoff sim`` of the crossing case and of the loop with
   the switch closed at ff_hot, schematic, 2026-12-23). The w 1, l 4 row comes from the crossing run
   above and from the run of review F1:

   .. list-table::
      :header-rows: 1

      * - Bypass
        - W/L
        - Drop error, 1.8 V late, tt, 3 kOhm
        - Phase margin, switch closed, ff_hot, 1 kOhm
      * - w 1, l 4
        - 0.25
        - 146 mV
        - 62.4 deg
      * - w 4, l 1
        - 4
        - 131 mV
        - 62.8 deg
      * - w 10, l 1
        - 10
        - 602 mV
        - 63.0 deg
      * - w 10, l 0.5
        - 20
        - 3.9 mV, VR swinging to 2.71 V before the search
        - 62.9 deg
      * - w 15, l 0.5
        - 30
        - 526 mV
        - 62.0 deg
      * - w 20, l 0.5
        - 40
        - 1.40 mV
        - 61.0 deg
      * - w 30, l 0.5
        - 60
        - 1.41 mV
        - 58.8 deg
      * - w 40, l 0.5
        - 80
        - 1.41 mV
        - 57.3 deg
      * - w 80, l 0.5
        - 160
        - 1.43 mV
        - 53.8 deg

   The failures below W/L 40 do not fall in order of size, so the cycle is a matter of the large
   signal, not of a margin that shrinks smoothly. The bypass is now w 40, l 0.5 (four fingers), twice
   the smallest clean size. It ran clean at tt with the 1.8 V rail 50, 100 and 400 us late and at 1, 2
   and 3 kOhm, and at ss_cold and ff_hot with it 200 us late at 1 and 3 kOhm (W/L 60 alike). On the
   extracted core the phase margin with the switch closed is 56.7 deg at ff_hot, against 61.9 deg
   with w 1, l 4 in the previous clean CI run, and the 1.8 V rail 200 us late gives 1.21 to 2.74 mV at
   the three corners (both from the clean CI run named in the README). The extracted core of the
   previous commit read 929 mV in that case at tt (``signoff sim signoff/sevlume.toml calib --corner
   tt --at rsens=3000 --at vdd18_delay=200e-6 --samples 0``, 2026-12-23). Our row
   calibrated_drop_1v8_late in ``signoff/sevlume.toml`` now runs that case at the three corners in CI.

Preamp tail high on the rail ramp
   With the tail's gate on a plain diode, the gate lagged VDD while the rails ramped, and the tail ran
   about 2.6 times its current: both preamp outputs rose to 2.36 V at tt on the comparator's 1.8 V gates
   (R16 in the design review). 5.4 pF of MIM from the bias gate to VDD now makes the gate ride up with
   the rail, and each output has a PMOS clamp to ground whose gate CGATE sits one VSG below CLAMP, a
   replica of the loads at about 1.25 times the output common mode. decision_input read 1.28 V at tt and
   1.45 V at ss_cold over the sensor sweep, and 1.48 V at ss_cold on the ramp.

Level shifter dip on the release edge
   As a pull-down turned off, its gate-to-drain capacitance pulled SHA to -0.65 V and put 5.66 V on
   XMPB's gate at a 5.0 V rail (R14). About 0.39 pF of MIM on each cross-coupled node now divides that
   charge.

Monitor nodes above the rail
   The first monitor shifted its detector nodes through 5 V inverters. Each inverter's channel charge,
   as its input switched, lifted the node before it a few mV above a 5.5 V rail, past the gate rating
   of the stage behind. Thick-oxide inverters on the 1.8 V rail now take DOPEN and DSHORT directly, and
   the gain stage's NMOS is small (w 0.5, l 2) so that a fast short of OUT does not kick DSHORT.

Ideal reference source in the calib bench
   With the device-voltage measurement in, every calibration read a gate at 75 to 81 V: the bench's
   ideal 10 uA into IREF had no path while the 5 V rail was down, or while the 1.8 V rail (the DAC's
   cascode gates) was late. The bench's source now has a PMOS mirror's compliance, falling to zero as
   IREF comes within 0.2 V of VDD. At tt with 2 kOhm the drop error read 2.905 mV before and after.

Ideal reference source in the decision bench
   With the nulling resistor in the DAC, decision_ramp_max read 1.556 V at ff_hot against 1.5 V
   (run F, the clean-clone ``.ci/run`` of commit "Merge the decision noise estimate and the flag
   measurements' end reads", 2026-12-24); the old DAC read 1.457 V on the same deck. The case was
   one no platform can make: decision_input still fed each DAC an ideal 10 uA, which charged IREF
   to 46 V while the late paths' 1.8 V rail (the cascode gates) was down, with the gate line at
   5.44 V; as the rail came, the preamp's bias gate dipped 55 mV lower with the resistor in. The
   bench's sources now have the calib bench's PMOS-mirror compliance. On the copied ff_hot deck the
   new DAC then read 1.322 V and the old one 1.370 V, and ``signoff sim signoff/sevlume.toml
   decision_input --corner tt,ss_cold,ff_hot`` gave ramp_max_v of 1.290 to 1.460 V (ss_cold, as in
   run E) with input_max_v unchanged.

Failed measurements in healthy runs
   The flag measurement looked for each flag's rising edge in every run. In a healthy run neither rises,
   ngspice logged a failed meas, and signoff refused every figure of that run. The measurement now looks
   for an edge only where the flag crosses half the rail.

Comparator nodes over the rail at each strobe
   The kit buffer's 0.3 ns clock edge coupled through the precharge gates and lifted DP and DN 0.2 V
   over the 1.8 V rail at every strobe (2.20 V at ff_hot), and the NAND latch's inner nodes dipped
   0.2 V below ground as their foot devices turned off. The comparator now makes its own clock edge of
   about 7 ns (25 kOhm of poly into 0.3 pF), so the tail is on before the precharge devices are off,
   the NAND foot devices are w 0.42, and 20 to 40 fF of MIM on each inner node dilutes what is left. In
   a comparator bench at ff_hot the worst excess went from 0.213 to 0.014 V; the offset at tt reads
   -0.11 mV nominal and 1.21 mV sigma over 30 samples.

Preamp outputs with the 1.8 V rail late
   With the 1.8 V rail 200 us late the DAC's cascodes come up at once, its legs pull IBPA well past
   10 uA for a few us, and the tail and the clamp reference, both copies of IBPA, followed: PREN
   reached 2.06 V in the calib bench and 2.76 V on the decision bench's late path at ss_cold. 400 kOhm
   of poly between IBPA and the tail's gate line, into the 5.4 pF to VDD, filters that line over
   about 2 us. The decision bench now runs the late rail too, and its ramp figure reads 1.45 V at
   ss_cold. The filter was first xhigh poly (60 um), which our tool notes warn against: it is
   slow in ngspice and can settle on a false operating point. It is now 431 um of res_high_po, and
   the decision bench at ss_cold read the same 1.448 and 1.454 V (``signoff sim``, 2026-12-23).

Level shifter nodes past the rails at ff_hot
   The edge capacitors left XMPB at 5.544 V at ff_hot. Each pull-down now gets a 5 ns input edge, so
   it turns off after the other side has turned on and its node is carried by the load, and a few uA
   from long-channel devices keep the high node a little under VDD and the low one over ground. The
   worst 5 V figure there is now 5.4998 V.

Device voltages at ff_hot
   At ff_hot the rails sit at their devices' ratings (1.98 V and 5.5 V), so a node that goes past a
   rail by any amount, for any time, counts as an excess on a device across both rails. We made three
   attempts on the calib bench at 2 kOhm, ff_hot. The first (edge capacitors in the level shifter, the
   monitor without 5 V inverters) read 0.221 V over, from the comparator. The second (the comparator,
   level shifter and preamp notes above, the monitor's cascode and node capacitors) read 0.0255 V
   over: the worst node is now the output of the kit's buf_2 on CODE4, at 2.0055 V for a few ns as
   the DAC's bit switch turns on and its source pushes charge back through the gate. The third gave the
   code pins buf_8 instead: 0.0509 V over, the larger buffer's own output at 2.031 V, so it went back
   to buf_2. tt and ss_cold read 0.146 and 0.211 V under the ratings. The row stays open at ff_hot
   with its best figure (``signoff/pending``); what is left is a kit cell's output a few ns past a
   rail that equals its rating. In the clean-clone run of commit "Preamp bias gate filter in res_high_po, 431 um, in place of xhigh poly", every ff_hot calibration read 0.0253 to 0.0255 V
   over, its eight worst devices all in the buffers on CODE4 and CODE7, and the fault sequence 0.0267
   V, from the comparator's XMB at a strobe at 2.0067 V.

Code lines coupled in the drawn DAC
   With the DAC, preamp and comparator extracted, the calib bench at ff_hot, 2 kOhm, read
   device_excess_v 0.0789 V: the kit's buffers on B1 and BH reached 2.059 and 2.047 V. In the
   extraction B1 took 15.7 fF from B0 and 15.9 fF from B2 against 13 fF to ground, since the code
   lines' gate tracks ran side by side at 0.8 um across the cascode band, and a held line rose as its
   neighbour switched. A VSS track now runs beside each code track; the coupling fell to about
   1.4 fF and the buffers left the eight worst devices. The same run then read 0.0638 V, from the
   extracted comparator's latch output OUTB at 2.044 V at the first strobe, and the CMPOUT buffer at
   2.039 V (``signoff sim``, 2026-12-23). This was a fourth attempt on the device rows at ff_hot,
   which stay open.

Half-leg midpoint in the drawn DAC at ss_cold
   With the drawn DAC in the benches, the device rows read 0.383 V over at ss_cold, where every
   earlier run read at least 0.2 V under: the half leg's XMH1 had 5.88 V from gate to drain at 5.84
   us of the rail ramp. Rerunning the first 20 us of that calib deck (ngspice on the run folder's
   netlist) shows the midpoint sh1 of the half leg's series stack rising to 7.0 V for about 0.3 us
   while VDD is at 2.6 V, its neighbours dh and sh2 sit near 0.2 V and the stack's gate line at
   1.1 V: no device and no capacitor can carry it there. It did not change with a 5 ns time step,
   fell to 5.9 V with the extracted devices' drain and source swapped back to the schematic's order,
   and to 3.6 V with 1 fF added on each inner node; the model prints a negative Eta0 warning in that
   run. sh1 has only 0.13 fF of wiring in the extraction.

   Fix: the half leg is now one unit stack, as in every other leg, under two cascodes of half a
   unit cascode's width with a common source: XCH into SUM under BH, and XCD into VDD18 with its
   gate on VDD18, always on. With BH high each takes half the unit current, and with BH low XCD
   takes all of it, so the stack's drain and midpoint are driven in every state. On the redrawn
   DAC the calib bench at ss_cold with 1 MOhm read device_excess_v -0.258 V, the worst device the
   CMPOUT buffer (``signoff sim``, 2026-12-24); the same deck with ``abstol=1e-14`` read -0.225 V
   with the same worst device (ngspice on the run folder's deck with signoff's start-up file), so
   the figure is gone and not hidden by the tolerance. dac_gain and model_dac_dnl read -0.066 %
   and 0.0095 LSB at worst (ff_hot), and the DAC's own configuration ended SIGNOFF PASS.

CI past 30 minutes with every block extracted
   With the DAC, preamp and comparator extracted in the IP's rows as well, a clean-clone CI took
   37.6 minutes (with other work on the machine), and with the DAC alone extracted 31.7. The IP's
   rows kept those three schematics for a while, and CI took 28.1 (run D, the clean-clone run of
   commit "IP rows simulate the DAC from its schematic too, for the CI budget; device rows back to
   the logic nodes at ff_hot"); each block was signed
   off on its own extraction. With all six extracted, ``make test`` on a built tree took 31.2
   minutes: the offset bench was 93 runs of 13 trials, the decision_input bench 3 runs of up to
   8.4 minutes each with four extracted DACs, and the macro's calibration 17 minutes of one core.

   Fix, each measured on one deck at one corner with nothing else running:

   * Step ceilings. Every edge of the clocks, the logic and the bench sources is a breakpoint, so
     the ceiling only sets the step between them. offset: 2 ns to 20 ns, eight samples at tt gave
     the same offsets to the last digit, a run 64 s to 23 s. decision_input: 5 ns to 50 ns,
     ramp_max_v moved 0.013 mV at ss_cold, 418 s to 170 s. calib: 100 ns to 400 ns, four decks
     (ff_hot 3 kOhm, the ff_hot fault sequence, ss_cold 1 MOhm, tt 10 Ohm) gave the same code, drop,
     flags, fault recovery and device excess to the printed digits, in 25 to 40 % less time.
   * The offset search starts at +-16 mV, not +-32, and counts the bracket as held once it has
     seen both decisions, so the two trials at the ends are gone: 10 trials at the same 0.031 mV
     resolution, and the same eight samples gave the same offsets.
   * The macro's calibration takes the macro's extraction merged like the blocks' (3,109 devices
     as 335): 81 s, 2.91 mV.

   ``make`` also takes its one calibration from a configuration with no rows, so it runs one
   point; ``.ci/run`` runs it before ``make test``, and the Makefile runs its builds side by side
   (the flow script keeps those job flags from the flow's own Makefile, which failed under them).
   Run E, a clean-clone ``.ci/run`` with every block extracted in the IP's rows, took 21.3 minutes
   (the README), the main job 2.5 of them.

Planted DAC fault refused by the extraction
   The first drawn version of dac_leg_one_unit_short made bit 6's cascode m=63 in the schematic but
   kept its 64 drawn fingers, so the fault copy's ``make extract`` stopped on the mismatch and
   signoff counted the fault as uncaught. The patch now leaves the cascode at 64 in both and takes
   one unit of the mirror array only; model_dac_dnl catches it (run D, and run E at 1.02 LSB). Once the IP's rows took
   the DAC's extraction, the fault copy had to rebuild it: without ``build = "make extract"`` the
   copy's schematic of 63 units met the main line's extraction of 64, signoff refused the
   netlist, and the fault counted as uncaught.

Reruns by hand without signoff's start-up file
   ngspice run by hand on a run folder's deck printed input_max_v 1.403 V at ss_cold where the
   run itself printed 1.455 V, and ran the offset deck on two threads. signoff writes a start-up
   file (``set ngbehavior=hsa``, ``numdgt=10``, one thread) in a folder of its own and removes it
   after, so a copied run folder lacks it. A rerun by hand sets ``SPICE_USERINIT_DIR`` to a
   folder with those lines; the figures above were rerun that way.

Macro extraction refused in a clean clone
   Once ``signoff/sevlume_top.toml`` named the merged macro netlist as its ``extracted`` view, the
   clean-clone ``.ci/run`` failed the macro: ``signoff extract`` on that configuration refused to run
   because the netlist it was to make did not exist yet ("there is no file
   build/layout/sevlume_top.spice"). A built tree hid it. The extraction now runs through
   ``signoff/extract/sevlume_top.toml``, which names the macro's layout and schematics and no
   extracted view (``make extract-macro``).

Flow failed under our parallel make
   With ``MAKEFLAGS += -j`` in our Makefile, the flow bench failed in the clean-clone run before
   floorplan ("No rule to make target ... 2_1_floorplan.sdc"): signoff runs ``flow/run.sh`` under
   ``make test``, so the flow's own Makefile inherited our job flags. The script now calls it with
   MAKEFLAGS, MFLAGS and MAKELEVEL removed; run by hand with ``MAKEFLAGS=-j8`` it ended with 0
   violations and the same slacks, and run E's flow rows were met.

Plots target stopped on rows with no value
   ``make plots`` stopped on its first line, as the main job did (R30): ``signoff sim`` of the calib
   bench in ``signoff/sevlume.toml`` at 3 kOhm ran every row's point and exited non-zero where a row
   had no value there. It now takes the calib bench of the records configuration, which holds no
   row, and ran through on 2026-12-24.

Model agreement at ss_cold
   Run D (README) read model_agreement 0.30 % at ss_cold, 1 kOhm, against 0.0038 % before the preamp's clamps
   and bias filter. The transistors ended at code 238 with the half leg and the model at 237: the
   drops were +1.33 and -1.63 mV, so the last decision was a near tie that the model and the
   transistors broke differently. It is one LSB, within the 2 % limit, and needs no change.
   With every block extracted (run E, the README) the tie moved to ff_hot, 1 kOhm: the transistors
   ended at 237 with the half leg and the model at 238, 0.29 %; the other five points agree within
   0.003 %.

Monitor bias mirror row refused by LVS
   The first drawn monitor put the bias mirror's six legs (w 2, one finger each) in one row of six
   fingers with a VDD column between drains. Six fingers give only seven columns, so the DSHORT and
   NDIODE legs were not drawn, and each inner drain column had a finger on each side: LVS found 8
   PMOS against 10. Each leg is now two fingers of w 1 about its own drain column (XMPT four), twelve
   fingers in all, with the schematic unchanged; LVS adds the parallel widths.

Preamp and comparator wire capacitors refused by LVS
   As with the core, LVS of the drawn preamp refused the estimated wire capacitors (CWT, CWP and CWN
   in the preamp, CWXP, CWXN and CWO in the comparator), since an ideal C cannot be drawn. They were
   deleted from both schematics; the extraction now supplies the wiring capacitance.

Preamp pair drawn at half its width
   The first preamp layout gave each quarter of the A B B A row four fingers of 15 um, and LVS read
   XMPA and XMPB as W 120 against the schematic's 240. Each quarter now has eight fingers, sixteen a
   device as in the schematic.

Comparator offset from a one-sided rail bundle
   The first comparator layout had one rail a net, with the INP side's rails towards the VDD18 end of
   the bundle, the INN side's towards the VSS end, and TAIL off the axis. Twin tracks sat at different
   heights, since each band stacked the left side's nets first. The extraction gave DP 48.6 fF of
   wiring against DN's 52.4 fF, and SETB 39.9 fF against RESETB's 42.5 fF. comp_decision_1mv read 4
   wrong decisions at every corner (``signoff run signoff/sevlume_comp.toml``): all eight counted
   strobes decided high. A ramp of the differential input over the strobes (ngspice on the run's deck,
   tt) put the trip point between -4.15 and -3.15 mV. The bundle is now mirrored, each side reaching
   its own half, with twins at the same track height and a met2 strap joining the two rails of a
   shared net. DP and DN then read 52.04 fF each, XP and XN 100.2 and 101.0 fF, the row reads 0 wrong
   decisions at every corner, and the same ramp puts the trip point between -0.04 and +0.21 mV at tt,
   ss_cold and ff_hot.

Estimated wire loads in the top level refused by LVS
   LVS of the macro against ``ip/sevlume_top.spice`` cannot run while the top level holds its 23
   estimated wire capacitors between blocks, since LVS refuses ideal elements. They now live in
   ``benches/top_wires.sp``, on the top level's inner nets as the benches name them (``xtop.vrefdac``
   and so on), and every bench that instantiates the top level includes it beside it, so the benches
   simulate the same circuit as before (``signoff sim signoff/sevlume.toml monitor_quiet --corner
   tt``: 0 flags in all four cases, on the schematic DAC, preamp and comparator). The macro's own
   calibration bench leaves them out, because the macro's extraction carries the real wiring.

Macro track past the macro's edge
   The first LEF check of the macro failed on cover: a piece of met4 at x = -0.8 um lay under no PIN
   or OBS. Each channel track runs 1 um past its outer stubs, and the VDD stub is the core's VDD rail
   at the macro's left edge, so the VDD track began outside the macro. The script now clips every
   track to the macro's width, and the LEF check passes.

Macro LVS refused while blocks are outlines
   ``signoff run signoff/sevlume_top.toml --only lef,lvs`` failed LVS before any comparison: the
   schematics of the DAC (Csum, Cgate, Cidac, Cref), the preamp (CWT, CWP, CWN) and the comparator
   (CWXP, CWXN, CWO) still hold their estimated wire capacitors, which each block drops when it is
   drawn. Until then, LVS of the drawn part runs on a copy of the top level without the three
   missing instances, where 184 devices and 20 ports match. With the three blocks as drawn on the
   main line and their schematics free of those capacitors, the whole macro matches: 297 devices
   and 20 ports (layout notes, "Macro", "Results").

DAC reference loop short of margin
   The DAC's reference loop (IREF, the follower XF, the reference mirror under its cascode) had
   no stability figure (design review, fourth round, R36). At code 128 it crossed unity at 0.42 to
   0.55 MHz with a phase margin of 42.2, 43.8 and 39.8 deg at tt, ss_cold and ff_hot on the
   extracted DAC, and 46.9, 48.4 and 44.4 deg on the schematic (dac_loop bench, ``signoff sim
   signoff/sevlume_dac.toml dac_loop --corner tt,ss_cold,ff_hot``, with ``--schematic`` for the
   second set, 2026-12-24). The cause is the second pole: the follower's and its bias leg's
   conductance into the gate line, 30 pF of mirror gates and in the drawn DAC 9.9 pF of wiring
   (8.2 pF of it to VSS), sits near 0.35 MHz at ff_hot (from the phase it takes at the crossing),
   under the crossing.

   We tried three fixes on the extracted DAC, with devices added in a scratch copy of the bench.
   More MIM on IREF: two more units gave 49.9 deg at ff_hot and six 62.0 deg, with the crossing
   at half its frequency. 17 more follower bias units: 49.8 deg, and 60.4 deg with two more MIM
   units, for 5 uA more from the 5 V rail and 17 more units in the array. A nulling resistor in series
   with the 5.4 pF: 81.3, 77.9 and 75.2 deg with 75 um of 0.35 um res_high_po, whose zero sits
   near the gate line's pole. A longer one lifts the gain above the zero past 0 dB at ss_cold (120 um: 58.2 deg), a shorter one leaves the zero above
   the crossing at ff_hot (40 um: 62.4 deg).

   Fix: RZ, 75 um (about 70 kOhm) in two segments from IREF to the MIM's top plate, drawn at the
   right end of the first band with a rail of its own for the plate; the DAC keeps its outline.
   On its extraction the loop reads 87.4, 85.3 and 80.6 deg, crossing at 0.88, 1.37 and 0.57 MHz,
   with 15 to 22 dB of gain margin (``signoff run signoff/sevlume_dac.toml``, row
   dac_reference_pm, and a scratch copy of the bench for the gain margin), and 83 to 90 deg at the
   res and cap crossings against the process (a scratch configuration with tt at res high and low,
   ss_cold at res low, ff_hot at res high, ss hot and ff cold). IREF's own wiring fell from 385 to
   108 fF, since the MIM's met4 bars now sit on the plate's net. The start-up bench settled in
   3.3, 10.7 and 8.4 us against 16.4, 24.8 and 7.6 us before (``signoff sim signoff/sevlume.toml
   startup``).

   The block has no wire between IREF and XF's gate to break, and no pin on its gate line, so the
   bench injects a current into IREF and then into the gate line (by its name inside the
   instance, which the extraction keeps) and takes T = -Z_ab Z_ba / (Z_aa Z_bb) from the four
   responses. On the schematic copy broken at XF's gate (1e12 H holding the DC, 1 F injecting)
   the two gave the same margins within 0.01 deg before the fix and within 1.4 deg after it
   (the break takes XF's gate capacitance off IREF, where RZ now makes it count), and the same DC
   gain with 1e18 H (1e12 H reads up to 2.6 dB low at the sweep's 1 mHz start).

Decision noise at the comparator's settled balance
   The first decision noise bench held the comparator with its clock high, at the balance of its
   evaluation state. There DP and DN settle 2 to 65 mV above ground with the input pair in triode,
   and the extracted comparator's operating point came out latched (XP at 0 V, XN at the rail),
   which a check on DP and DN alone let through: 29 mV at tt. Held at balance from a node set, ss_cold
   still read 0.61 mV against the row's 0.3 mV. A strobe never reaches that state: the latch takes
   over while DP and DN are 0.4 to 0.8 V under the rail. The bench now holds the clock pin at the
   level that keeps DP and DN where a strobe passes them halfway through the integration, and
   refuses a point that is latched or outside the integration; the row reads 0.045 to 0.062 mV
   (datasheet, "Decision noise").

NPC short of licon.15 around gate contacts
   The drawings of every block and the macro missed the kit's rule licon.15, NPC 0.1 um around each
   contact on poly: 136,424 short edges in the macro, the sum of the six blocks', 114,680 of them in
   the DAC (``tests/layout_rules.py`` on the blocks' drawings of the commit before run H). The kit's
   generators draw a gate contact's NPC 0.06 um past the cut on two sides and 0.09 um on the others,
   and the kit's KLayout deck runs the NPC rule only inside a core area, so DRC passed. Each block's
   script now widens the NPC of every cell that holds a contact on poly to 0.1 um past it and closes
   gaps under 0.27 um before writing (``cover_poly_contacts``); the merged extractions did not
   change, and ``make layout-rules`` found no miss in run H (the README).

Crossings
---------

Before the corners count as closed, we run each block's shortest bench once at the crossings of the
specification's ranges. ``make crossings`` runs ``signoff/crossings/sevlume_crossings.toml``, which CI
leaves out. Its corners are the ones below, plus tt for the two rail orders.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - 5 V rail
     - 1.8 V rail
     - Resistors and capacitors
     - Case
   * - ss_cold_high_supply
     - ss
     - -40 C
     - 5.5 V
     - 1.98 V
     - high
     - slow and cold at high supply
   * - ff_hot_low_supply
     - ff
     - 125 C
     - 4.5 V
     - 1.62 V
     - low
     - fast and hot at low supply
   * - ff_hot_passives_high
     - ff
     - 125 C
     - 5.5 V
     - 1.98 V
     - high
     - passives against transistors
   * - ss_cold_passives_low
     - ss
     - -40 C
     - 4.5 V
     - 1.62 V
     - low
     - passives against transistors
   * - tt_hot_headroom
     - tt
     - 125 C
     - 4.5 V
     - 1.62 V
     - high
     - worst headroom
   * - ss_hot_headroom
     - ss
     - 125 C
     - 4.5 V
     - 1.62 V
     - high
     - worst headroom

Each block is judged on its shortest bench: noise, loop and headroom for the core, dac for the DAC,
offset with five samples for the preamp and comparator, release and startup for the switch and the level
shifter, and calib at 1 and 3 kOhm for the whole circuit. The rows carry the specification's limits and
two design targets of our own, noise at most 4.3 pA/rtHz and phase margin at least 55 deg, which leave
room for the wiring of the drawn core. The rail orders run at tt with a 3 kOhm sensor. The logic's reset
follows the 1.8 V rail, so with the 1.8 V rail 200 us late the search simply starts later. With the 5 V
rail 200 us late the search runs without it, and a start pulse at 230 us, after the rail is up, reruns it.

Baseline on the first landing's circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``make crossings SIGNOFF_FLAGS="-j 2"`` on 2026-12-23, on the circuit of the first landing (before
the defined pseudo-resistors), schematic with junction areas and estimated wire loads. It took 15 min on
two cores (1813 s of CPU) and ended SIGNOFF FAIL. Where a cell holds two figures, they are at 1 and
3 kOhm.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ff_hot_passives_high
     - ss_cold_passives_low
     - tt_hot_headroom
     - ss_hot_headroom
     - Met
   * - noise
     - in_pa
     - at most 4.5 pA/rtHz
     - 2.76 / 2.73
     - 4.46 / 4.40
     - 3.55 / 3.52
     - 3.45 / 3.40
     - 3.55 / 3.53
     - 3.55 / 3.53
     - met
   * - noise
     - in_pa
     - at most 4.3 pA/rtHz (design target)
     - 2.76 / 2.73
     - 4.46 / 4.40
     - 3.55 / 3.52
     - 3.45 / 3.40
     - 3.55 / 3.53
     - 3.55 / 3.53
     - missed at ff_hot_low_supply
   * - loop
     - pm_deg
     - at least 50 deg
     - 110.6 / 113.3
     - 51.1 / 53.0
     - 86.3 / 87.2
     - 68.3 / 65.6
     - 84.3 / 84.9
     - 83.3 / 84.0
     - met
   * - loop
     - pm_deg
     - at least 55 deg (design target)
     - 110.6 / 113.3
     - 51.1 / 53.0
     - 86.3 / 87.2
     - 68.3 / 65.6
     - 84.3 / 84.9
     - 83.3 / 84.0
     - missed at ff_hot_low_supply
   * - headroom
     - delta_pct
     - at most 1 %
     - 5.6e-6
     - 1.2e-5
     - 6.5e-6
     - 4.8e-6
     - no figure
     - no figure
     - failed at tt_hot_headroom and ss_hot_headroom (bench, see above)
   * - dac
     - gain_error_pct
     - within 2.5 %
     - -0.010
     - -0.071
     - -0.069
     - -0.014
     - -0.052
     - -0.044
     - met
   * - offset
     - vos_mv, sigma of 5 samples
     - at most 2.5 mV
     - 1.09
     - 1.15
     - 0.96
     - 1.12
     - 0.83
     - 0.79
     - met
   * - release
     - drift_pct
     - at most 0.5 %
     - 0.006 / 0.014
     - 0.010 / 0.025
     - 0.006 / 0.016
     - 0.009 / 0.021
     - 0.005 / 0.014
     - 0.005 / 0.013
     - met
   * - release
     - hold_error_mv
     - at most 1 mV
     - 0.0012 / 0.0020
     - 0.0001 / 0.0003
     - 0.0002 / 0.0001
     - 0.0011 / 0.0017
     - 0.0001 / 0.0001
     - 0.0001 / 0.00002
     - met
   * - startup
     - settle_us
     - at most 50 us
     - 24.7
     - 7.1
     - 7.9
     - 23.1
     - 11.7
     - 12.3
     - met
   * - calib
     - vr_error_mv
     - at most 20 mV
     - 1.51 / 1.11
     - 1.47 / 2.43
     - 1.59 / 2.41
     - 1.63 / 0.98
     - 1.53 / 1.78
     - 1.47 / 1.42
     - met
   * - calib
     - startup_peak_v, 3 kOhm
     - at most 2.2 V
     - 2.22
     - 2.58
     - 2.71
     - 2.24
     - 2.26
     - 2.26
     - missed at every crossing

The rail orders at tt, 3 kOhm, in the same run: with the 1.8 V rail and reset 200 us late the drop error
was 1.14 mV, and with the 5 V rail 200 us late and a start pulse at 230 us it was 1.14 mV, both met
(at most 20 mV). Without the start pulse, the same late 5 V rail ends the search at code 248 with the
half leg on and VR at 2.73 V, an error of 1725 mV (``signoff sim signoff/sevlume.toml calib --corner tt
--at rsens=3000 --at vdd_delay=200e-6``). That case breaks the integration rule and is kept as a record,
not as a row. With a late 5 V rail the window of startup_peak_v closes before the rail arrives, so the
figure says nothing there.

The two hot headroom points were run again after the bench fix (``signoff sim
signoff/crossings/sevlume_crossings.toml headroom --corner tt_hot_headroom,ss_hot_headroom``) and read
7.1e-6 % and 1.5e-5 %, met. The misses of the design targets and of startup_peak were listed in
``signoff/pending`` until the repaired circuit met them (last run below).

With the defined pseudo-resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``make crossings SIGNOFF_FLAGS="-j 2"`` on 2026-12-23, after the defined resistance of the VF and
tail-gate filters had landed and with the headroom sweep from 0 V, schematic as above. The op-amp resizing
and the start-up fix had not landed. It took 16 min on two cores (1851 s of CPU) and ended SIGNOFF OPEN,
its three misses then listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ff_hot_passives_high
     - ss_cold_passives_low
     - tt_hot_headroom
     - ss_hot_headroom
     - Met
   * - noise
     - in_pa
     - at most 4.5 pA/rtHz
     - 2.76 / 2.74
     - 4.47 / 4.42
     - 3.55 / 3.53
     - 3.46 / 3.41
     - 3.56 / 3.53
     - 3.56 / 3.54
     - met
   * - noise
     - in_pa
     - at most 4.3 pA/rtHz (design target)
     - 2.76 / 2.74
     - 4.47 / 4.42
     - 3.55 / 3.53
     - 3.46 / 3.41
     - 3.56 / 3.53
     - 3.56 / 3.54
     - missed at ff_hot_low_supply
   * - loop
     - pm_deg
     - at least 50 deg
     - 110.4 / 113.6
     - 52.0 / 53.9
     - 86.9 / 87.8
     - 69.0 / 66.3
     - 84.9 / 85.5
     - 83.9 / 84.6
     - met
   * - loop
     - pm_deg
     - at least 55 deg (design target)
     - 110.4 / 113.6
     - 52.0 / 53.9
     - 86.9 / 87.8
     - 69.0 / 66.3
     - 84.9 / 85.5
     - 83.9 / 84.6
     - missed at ff_hot_low_supply
   * - headroom
     - delta_pct
     - at most 1 %
     - 2.7e-5
     - 1.1e-5
     - 3.4e-5
     - 4.2e-6
     - 1.4e-5
     - 1.1e-5
     - met
   * - dac
     - gain_error_pct
     - within 2.5 %
     - -0.010
     - -0.071
     - -0.069
     - -0.014
     - -0.052
     - -0.044
     - met
   * - offset
     - vos_mv, sigma of 5 samples
     - at most 2.5 mV
     - 1.09
     - 1.15
     - 0.96
     - 1.12
     - 0.83
     - 0.79
     - met
   * - release
     - drift_pct
     - at most 0.5 %
     - 0.009 / 0.024
     - 0.014 / 0.037
     - 0.010 / 0.027
     - 0.013 / 0.032
     - 0.008 / 0.022
     - 0.008 / 0.021
     - met
   * - release
     - hold_error_mv
     - at most 1 mV
     - 3e-6 / 1e-5
     - 4e-6 / 2e-5
     - 2e-6 / 4e-5
     - 6e-6 / 3e-6
     - 4e-7 / 5e-5
     - 8e-6 / 3e-6
     - met
   * - startup
     - settle_us
     - at most 50 us
     - 6.3
     - 7.8
     - 9.8
     - 13.3
     - 13.0
     - 13.8
     - met
   * - calib
     - vr_error_mv
     - at most 20 mV
     - 1.58 / 1.34
     - 1.58 / 2.77
     - 1.70 / 2.73
     - 1.55 / 1.22
     - 1.62 / 2.05
     - 1.55 / 1.66
     - met
   * - calib
     - startup_peak_v, 3 kOhm
     - at most 2.2 V
     - 2.03
     - 2.59
     - 2.76
     - 2.22
     - 2.26
     - 2.26
     - missed at five crossings, met at ss_cold_high_supply

Both rail orders at tt, 3 kOhm, read 1.43 mV in this run (at most 20 mV), met. The noise at
ff_hot_low_supply and 1 kOhm stays within the specification's 4.5 pA/rtHz by 0.03 pA/rtHz, and the
phase margin there stays 3 deg short of the design target, so the crossings confirm finding R8 of the
design review at low supply as well as at ff_hot.

With the pushing sink and the 200 pF CF
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``make crossings SIGNOFF_FLAGS="-j 2"`` on 2026-12-23, on the circuit of the commit "Bench comments
for the defined pseudo-resistor", schematic as above: the pushing sink, the 600 Ohm nulling resistor, CF
200 pF and code 0 in reset had landed; the weak sink bypass and the release four periods after the
half-unit leg (review F1, F7) had not. It took 17 min on two cores (1947 s of CPU). Every row was met at
every crossing. The run ended SIGNOFF FAIL only because the three pending rows of the misses above had
nothing left under them, and they were removed.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ff_hot_passives_high
     - ss_cold_passives_low
     - tt_hot_headroom
     - ss_hot_headroom
     - Met
   * - noise
     - in_pa
     - at most 4.5 pA/rtHz
     - 2.68 / 2.66
     - 4.27 / 4.22
     - 3.45 / 3.42
     - 3.31 / 3.25
     - 3.45 / 3.43
     - 3.46 / 3.43
     - met
   * - noise
     - in_pa
     - at most 4.3 pA/rtHz (design target)
     - 2.68 / 2.66
     - 4.27 / 4.22
     - 3.45 / 3.42
     - 3.31 / 3.25
     - 3.45 / 3.43
     - 3.46 / 3.43
     - met
   * - loop
     - pm_deg
     - at least 50 deg
     - 100.4 / 112.3
     - 61.4 / 62.8
     - 94.4 / 95.1
     - 80.6 / 77.9
     - 92.3 / 93.0
     - 91.1 / 92.0
     - met
   * - loop
     - pm_deg
     - at least 55 deg (design target)
     - 100.4 / 112.3
     - 61.4 / 62.8
     - 94.4 / 95.1
     - 80.6 / 77.9
     - 92.3 / 93.0
     - 91.1 / 92.0
     - met
   * - headroom
     - delta_pct
     - at most 1 %
     - 2.7e-5
     - 1.1e-5
     - 3.8e-5
     - 4.2e-6
     - 1.4e-5
     - 1.1e-5
     - met
   * - dac
     - gain_error_pct
     - within 2.5 %
     - -0.010
     - -0.071
     - -0.069
     - -0.014
     - -0.052
     - -0.044
     - met
   * - offset
     - vos_mv, sigma of 5 samples
     - at most 2.5 mV
     - 1.09
     - 1.15
     - 0.96
     - 1.12
     - 0.83
     - 0.79
     - met
   * - release
     - drift_pct
     - at most 0.5 %
     - 0.005 / 0.014
     - 0.008 / 0.024
     - 0.006 / 0.016
     - 0.008 / 0.024
     - 0.005 / 0.013
     - 0.005 / 0.013
     - met
   * - release
     - hold_error_mv
     - at most 1 mV
     - 3e-6 / 9e-6
     - 8e-6 / 2e-5
     - 1e-5 / 2e-5
     - 4e-6 / 8e-6
     - 7e-6 / 3e-5
     - 2e-5 / 4e-5
     - met
   * - startup
     - settle_us
     - at most 50 us
     - 25.3
     - 14.9
     - 25.4
     - 12.2
     - 29.3
     - 30.3
     - met
   * - calib
     - vr_error_mv
     - at most 20 mV
     - 1.84 / 0.51
     - 1.71 / 2.19
     - 1.98 / 1.80
     - 1.74 / 0.79
     - 1.93 / 1.12
     - 1.87 / 0.73
     - met
   * - calib
     - startup_peak_v, 3 kOhm
     - at most 2.2 V
     - 2.03
     - 2.03
     - 2.03
     - 2.03
     - 2.03
     - 2.03
     - met

Both rail orders at tt, 3 kOhm, read 0.72 mV in this run (at most 20 mV), met. The phase margin at
ff_hot_low_supply (61.4 deg) is now the lowest of every corner and crossing, and the noise there
(4.27 pA/rtHz) the highest.

Outside the integration rule, with the 5 V rail 200 us late and no start pulse, a 3 kOhm part ends at
code 224 with the half leg on and VR 1725 mV high (``signoff sim signoff/sevlume.toml calib --corner tt
--at rsens=3000 --at vdd_delay=200e-6 --samples 0``); the same with a start pulse at 230 us ends at code
11 and 0.72 mV. The 5 V rail then arrives while the switch is open on code 224, so VR reaches 2.73 V
before the start pulse (same run, 200 to 230 us); the integration rule exists for this case.

On the circuit that signed off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``make crossings SIGNOFF_FLAGS="-j 6"`` on 2026-12-23, on the commit "README and datasheet figures
from the clean CI run that signed off" (schematic core, with the sink bypass of review F1 and the
four-period release of F7). It took 16 min on six cores and ended SIGNOFF FAIL on one row. Every
other row was met at every crossing. The worst figures were: noise 4.27 pA/rtHz and phase margin
61.6 deg at ff_hot_low_supply, 1 kOhm; headroom 0.00021 % at ff_hot_passives_high; dac gain error
-0.071 %; offset sigma 1.15 mV; drift 0.018 %; hold error 0.000056 mV; start-up 28.7 us at
ss_hot_headroom; calibrated drop 2.87 mV at ff_hot_passives_high, 3 kOhm; start-up peak 2.03 V; and
with the 5 V rail 200 us late and a start pulse at 230 us, 1.39 mV.

With the 1.8 V rail and reset 200 us late (tt, 3 kOhm), the drop error was 146 mV against 20 mV, where
the run before F1 and F7 read 0.72 mV. After reset the loop no longer settles. VR swings between
about 1.0 and 2.65 V within tens of microseconds while the code is held, and it keeps swinging after
release (0.97 to 2.0 V from 680 to 800 us at code 65). The search therefore ends at code 65 instead
of 11. The rails ramp together in every other calibration, and those pass.

We reran the crossing's deck with the inner nodes saved (ngspice on the run folder's deck, same
day). While only the 5 V rail is up, the switch is closed (SWB at 0 V), NBIAS sits at 0.53 V, NTAIL
at 0.34 V and NSINK at 0.82 V. Once the 1.8 V rail is up, NBIAS and NTAIL reach 0.98 V within a few
microseconds through the tail bypass, but NSINK settles near 0.69 V, 0.3 V below NBIAS, with spikes
to 1.1 V each time X swings from 3.7 to 4.85 V through CK. The sink therefore runs far below its
200 uA and the second stage slews back and forth. Our reading is that the weak sink bypass of F1 (w 1,
l 4, barely on with NBIAS under 1 V) cannot hold NSINK against the charge CK pumps into it, so the
loop stays in a large-signal cycle that a joint ramp of the rails never enters. The sink bypass is
now w 40, l 0.5 (the note "Sink bypass too weak with the 1.8 V rail late" above).

With the sink bypass at w 40
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``make crossings SIGNOFF_FLAGS="-j 5"`` on 2026-12-23, on the working tree then committed as "Sink
bypass w 40, l 0.5: it holds NSINK with the 1.8 V rail late; row for that rail order" (schematic core);
the commit adds only our CI row, which the crossings do not read. It took 5 min on five
cores and ended SIGNOFF PASS: every row was met at every crossing. The worst figures were: noise 4.27
pA/rtHz and phase margin 61.6 deg at ff_hot_low_supply, 1 kOhm; headroom 0.00021 % at
ff_hot_passives_high; dac gain error -0.071 %; offset sigma 1.15 mV; drift 0.021 %; hold error
0.000039 mV; start-up 28.4 us at ss_hot_headroom; calibrated drop 2.89 mV at ff_hot_passives_high, 3
kOhm; start-up peak 2.03 V; and at tt, 3 kOhm, 1.41 mV with the 5 V rail 200 us late and a start pulse
at 230 us, and 1.41 mV with the 1.8 V rail and reset 200 us late.


With the monitor and the bounded preamp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``make crossings`` on 2026-12-23 under ``taskset`` on two cores, started on commit "make test
runs the drawn blocks' configurations beside the IP's and prints their logs after" (schematic
blocks, with the monitor, the preamp's clamps and its res_high_po filter). Partway through the run
the level shifter's and the monitor's schematics lost their estimated wire capacitors (20 and 5 fF),
as they were drawn. It took 18 min and ended SIGNOFF PASS: every row was met at every crossing. The
worst figures were: noise 4.27 pA/rtHz and phase margin 61.5 deg at ff_hot_low_supply, 1 kOhm;
headroom 0.0010 % at tt_hot_headroom; dac gain error -0.071 %; offset sigma 0.87 mV over 5 samples at
ff_hot_passives_high; hold error 0.000044 mV; start-up 27.9 us at ss_hot_headroom; calibrated drop
2.89 mV at ff_hot_passives_high, 3 kOhm; start-up peak 2.03 V; and at tt, 3 kOhm, 1.41 mV with either
rail 200 us late. The crossings have not yet been run on the drawn blocks.

On the drawn blocks
~~~~~~~~~~~~~~~~~~~

Run: ``make crossings`` on 2026-12-23 on commit "Run D figures: the drawn blocks, the macro and the
IP's rows in the README, datasheet, design review and notes", with every block from its merged
extraction (only the kit's buffers are schematics). It took 7 min on the 8 cores and ended SIGNOFF
PASS: every row was met at every crossing. The worst figures were: noise 4.25 pA/rtHz and phase
margin 61.0 deg at ff_hot_low_supply, 1 kOhm; headroom 0.0012 % at ss_hot_headroom; dac gain error
-0.068 %; offset sigma 1.06 mV over 5 samples at ff_hot_passives_high; hold error 0.000023 mV;
start-up 27.5 us at ss_hot_headroom; calibrated drop 2.76 mV at ff_hot_passives_high, 3 kOhm;
start-up peak 2.03 V; and at tt, 3 kOhm, 1.34 mV with either rail 200 us late.

With the half leg split
~~~~~~~~~~~~~~~~~~~~~~~

Run: ``make crossings`` on 2026-12-24 on commit "Flow script keeps our make's job flags from the
flow's Makefile; plot captions name every block extracted; layout notes for the split half leg" (the
commit of run E), with every block from its merged extraction, the split half leg and the benches'
new step ceilings and offset search. It took 3.1 min on the 8 cores and ended SIGNOFF PASS: every
row was met at every crossing. The worst figures were: noise 4.25 pA/rtHz and phase margin 61.0 deg
at ff_hot_low_supply, 1 kOhm; headroom 0.00047 % at ss_hot_headroom; dac gain error -0.068 %;
offset sigma 1.06 mV over 5 samples at ff_hot_passives_high; drift 0.014 %; hold error 0.000031 mV;
start-up 27.5 us at ss_hot_headroom; calibrated drop 2.99 mV at ff_hot_passives_high, 3 kOhm;
start-up peak 2.03 V; and at tt, 3 kOhm, 1.58 mV with either rail 200 us late.

With the DAC's nulling resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``make crossings`` on 2026-12-24 on commit "Decision bench feeds IREF with a PMOS mirror's
compliance, as the calib bench does; review rows R28 and R37" (the commit of run G), with every block
from its merged extraction and RZ in the DAC's reference loop. It ended SIGNOFF PASS: every row was
met at every crossing. The worst figures were: noise 4.25 pA/rtHz and phase margin 61.0 deg at
ff_hot_low_supply, 1 kOhm; headroom 0.0012 % at ss_hot_headroom (0.00047 % before); dac gain error
-0.068 %; offset sigma 1.06 mV over 5 samples at ff_hot_passives_high; drift 0.014 %; hold error
0.000032 mV; start-up 20.5 us at ss_hot_headroom (27.5 us before); calibrated drop 2.99 mV at
ff_hot_passives_high, 3 kOhm; start-up peak 2.03 V; and at tt, 3 kOhm, 1.58 mV with either rail
200 us late.
