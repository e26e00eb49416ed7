Design review
=============

The plan was read before design work began, by readers who had no part in it and worked concrete
cases by hand from the kit's model files. A second reading of the plan and the specification added
two cases (S1, S2). S3 is a change of the plan made while building. A second round read the first
built circuit with short single-block runs (R6 to R10). The repairs of that round changed the
architecture (S4 to S6), and one reader who had no part in them then worked cases against the changed
netlists, logic and benches with short runs of its own (F1 to F7). It found no missed specification row.
It did not run supply_step, power, dac or offset, the crossings of the calibration, or anything
extracted. Each finding is held by a bench or a row in
``signoff/sevlume.toml``, and its state is what the named run showed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test, and its state
   * - R1
     - An NMOS half of a transmission gate on VF leaks 7 to 22 pA to the substrate at ff_hot.
       VF then falls at 0.3 to 1 V/s and the trimmed current leaves its 0.5 % band within 3 to 15 ms,
       long after every 100 us row has looked.
     - high
     - The reset switch is one PMOS. It shares a single n-well with the pseudo-resistor, tied to
       VREFDAC, so every junction on VF sits near 0 V. CF returns to VDD.
     - Row hold_error (release bench, operating point with the switch open, 1 mV at every corner).
       Met at every corner, worst 0.0016 mV at ss_cold 3 kOhm (``make test`` on 2026-12-22). The planted fault switch_well_on_vdd, the switch's well on VDD, reads 70 to 634 mV over the six points and is caught in the same run.
   * - R2
     - With junctions on VF biased to the rails, ngspice's gmin sets the operating point of the
       open-switch benches. At tt with 3 kOhm the "0.33 mA" noise point would run near 0.57 mA.
     - high
     - The R1 layout of the well removes every DC current into VF at VF = VREFDAC.
     - The noise, loop and headroom benches print the current they ran at and give no figure when it
       is more than 1 % from 1.0 V/rsens. Every point of the three benches ran within 0.3 % of its target current and gave its figure (``make test`` on 2026-12-22).
   * - R3
     - The noise bench would count the sensor's own 4kT/R, 4.07 pA/rtHz at 1 kOhm and 27 C, and read
       5.2 to 6.1 pA/rtHz.
     - high
     - The bench sensor is noiseless and in_pa is the output noise voltage at OUT divided by
       abs(Rs parallel 20 pF) at 10 kHz. The datasheet states that the sensor's own noise is excluded.
     - The noise bench, and one run with the sensor's noise on. Met. One run with the sensor's noise on (the noise bench with noisy=0 taken off the sensor, signoff sim at 1 kOhm) read 5.34 pA/rtHz at tt and 6.47 at ff_hot, against 3.45 and 4.45 with it off, which is the root sum with the sensor's 4.07 and 4.69 pA/rtHz.
   * - R4
     - The search truncates. At 3 kOhm one LSB (8.8 mV), a 3 mV systematic offset, 1 mV of settling and
       a 5 mV release step add to -17.8 mV nominal and -25.3 mV with a 3 sigma decision offset.
     - medium
     - A half-unit DAC leg turns on after the last bit, so the result rounds (4.4 mV at 3 kOhm), and the
       release step is held to 2 mV. Budget 17.9 mV.
     - Row calibrated_drop at 1, 2 and 3 kOhm (calib bench). Met at the nine points, 0.91 to 2.94 mV (``make test`` on 2026-12-22). ``make model-sweep`` (2026-12-23) ran the model over 1 to 3 kOhm in 5 Ohm steps with 30 draws of the DAC steps and decision offset from sampled block runs at each corner: worst 7.70 mV at ff_hot, no draw over 20 mV.
   * - R5
     - The switch opens on the edge that writes bit 0. When bit 0 is cleared VREFDAC steps 7.35 mV but
       VF keeps the rejected code, one LSB high.
     - medium
     - The half-unit leg turns on at the edge that writes bit 0, and RSTSW falls with done one period
       later, so VREFDAC has settled for 10 us when the switch opens.
     - The calib bench prints VF - VREFDAC at release (vf_minus_vrefdac_mv). The logic bench
       (``make logic``, 2026-12-23) checks on 853 searches that RSTSW falls at least one period after
       the last change of code or half, with 0 failures. VF - VREFDAC at release was -0.08 to +0.03 mV over the nine calibrations (``make test`` on 2026-12-22).
   * - S1
     - The input pair's gate-to-body capacitance (6 to 10 pF in weak inversion) loads VF to a grounded
       body against CF's 20 pF to VDD. A 0.1 V step of VDD after release then moves VF by only 75 mV,
       and VR by about 30 mV at 3 kOhm, for 0.3 s or more until the pseudo-resistor catches up.
     - high
     - The input pair sits in an isolated p-well (deep n-well) with its body on the pair's common
       source, so its gate capacitance follows the input.
     - Row supply_step (0.1 V step of VDD after release, VR within 20 mV, at 1 and 3 kOhm).
       Met, worst 0.42 mV at ff_hot 3 kOhm (``make test`` on 2026-12-22).
   * - S2
     - The search starts as reset ends. With reset released as the rails arrive and a bias that takes
       45 us to settle, bit 7 is decided on a rising current and kept, and a 3 kOhm part ends near
       0.68 mA with VR near 2.0 V.
     - high
     - sevlume_cal holds the switch closed at code 0x80 for seven periods (at least 60 us) after reset
       before the first strobe.
     - The calib bench ramps the rails and releases reset 2 us after they are up. Row settle_before_search: the first strobe came 63 us after reset at every corner and sensor, and the nine calibrations passed (``make test`` on 2026-12-22).
   * - S3
     - With CF at 20 pF the input pair's 30 pF of gate capacitance from VF to the tail multiplies the
       pair's noise by 1 + Cgg/CF and lets the tail current noise into VS. The noise bench read 10.6
       pA/rtHz at tt and 15.8 at ff_hot against 4.5.
     - high
     - The tail gate is filtered (bypassed while the switch is closed), CF is 99 pF and the tail runs
       600 uA. RREF CF is then 2.5 us, so sevlume_cal waits two periods after each trial code before
       the strobe, and a search ends about 300 us after reset.
     - Rows quiet_bias, stable_loop, power and startup, and the project's row calibrated_drop_boundaries
       (sensors beside the major code transitions). quiet_bias met, worst 4.45 pA/rtHz at ff_hot; stable_loop 51.1 deg; power 5.37 mW; boundaries worst 3.23 mV (``make test`` on 2026-12-22). Before the two-period wait a 2045 Ohm sensor ended one code low.
   * - R6
     - After release VF holds instead of tracking. The bare-diode pseudo-resistor conducts less than
       gmin (a 50 mV step on 99 pF decays with 99 s at tt), so the current follows RFB's +0.051 %/K: a
       1 kOhm part trimmed at 125 C and run at 27 C reads VR = 1.061 V.
     - high
     - The pseudo-resistor is a string of eight PMOS in weak-inversion triode whose gates sit one
       replica VSG below VREFDAC (8 nA replica), so its conductance is (I/UT)(S/S_rep), about 2.3 GOhm
       at tt. VF tracks VREFDAC with 0.3 to 0.8 s over the corners.
     - Project row track_tau (track bench, a 2 pC charge step of either sign, about 10 mV, gmin 1e-15, at
       most 10 s): 0.32 to 0.77 s at the three corners, the negative step the slower (``signoff sim`` on
       2026-12-23). ``make retemp`` trims at one temperature and
       runs at another: trimmed at 125 C and run at 27 C, VR starts at 1.0608 V, reads 1.0194 V after 2 s
       and 1.0000 V after 10 s; the other three orders end within 0.001 mV.
   * - R7
     - The op-amp's filtered tail gate holds too: trimmed at -40 C and run at 27 C (ff) the tail runs
       968 uA and the phase margin is 47 deg; at tt power is 7.1 mW.
     - high
     - NTAIL, and the new sink gate NSINK (S4), are fed from NBIAS through four NMOS in weak-inversion
       triode biased from a replica one VGS above NBIAS, about 100 MOhm onto the tail's own gate capacitance (about 40 pF) and onto 7 pF plus M7's gate. They return
       with 2.4 to 5.1 ms, so the loop and power benches see the run temperature's bias.
     - Row track_tau takes the largest of the three time constants. On the extracted core its tail and
       sink steps first missed their nets; with the op-amp written out in the core they return there with
       4.1 to 5.2 ms and 2.5 to 3.6 ms (design notes, 2026-12-23). ``make retemp`` starts NTAIL and NSINK
       at their trim-temperature values too, and the four cases end within 0.001 mV of the untrimmed run.
       The loop and power benches were not rerun with a held tail, since the tail no longer holds.
   * - R8
     - No margin for extraction: quiet_bias 4.45 pA/rtHz at ff_hot against 4.5, phase margin 51.1 deg
       against 50, with the nulling resistor not tracking the second stage.
     - high
     - CF 200 pF (S6), which lowers the VF-side gain 1 + Cgg/CF, and the pushing sink (S4) with a
       600 Ohm nulling resistor.
     - On the schematic at the three corners (``signoff sim`` on 2026-12-23): quiet_bias at most
       4.27 pA/rtHz (ff_hot, 1 kOhm), phase margin at least 61.7 deg (ff_hot). The crossings are in the
       design notes. quiet_bias, stable_loop and headroom on the extracted core: see the core layout.
   * - R9
     - While the rails ramp VR peaks near 2.7 V at 3 kOhm, the MCS-fully-on limit.
     - medium
     - Two causes, two fixes. A fixed 200 uA sink let CC drag the op-amp output the wrong way whenever a
       fast step of VF cut M6 off; the sink gate is now driven from X through 7 pF (S4). The logic keeps
       code 0 while the rails ramp and sets mid-scale only four periods before the first strobe (S5).
     - Project row startup_peak (calib bench, highest VR from the ramp to the end of the first trial,
       3 kOhm, at most 2.2 V): 2.029 to 2.038 V at the three corners (``signoff sim`` on 2026-12-23).
   * - R10
     - With the 1.8 V rail and reset up first and VDD late, the search runs without the 5 V rail and ends
       at code 255.
     - medium
     - No 5 V-good circuit. The integration rule is that reset is held until both rails are good, and a
       start pulse after a late 5 V rail reruns the search; both are stated in the README.
     - The calib bench takes rail delays and a start pulse. The recorded runs at tt and 3 kOhm are in the
       design notes (crossings, rail order). The other order, the 1.8 V rail and reset 200 us late,
       missed by 146 mV in a crossing run of 2026-12-23 with the weak sink bypass of F1; with the
       bypass at w 40, l 0.5 our row calibrated_drop_1v8_late (calib bench, 3 kOhm, three corners)
       reads 1.21 to 2.74 mV on the extracted core (``signoff sim`` on 2026-12-23).
   * - S4
     - With a fixed second-stage sink, a fast fall of VF made the pair pull X up until M6 cut off, and CC
       then dragged the op-amp output up: VR dipped, then overshot to 2.26 V on the 0 to mid-scale step.
     - medium
     - The sink M7 is driven from X through a 7 pF MIM, with its gate's DC from NBIAS through a filter
       like the tail's. The nulling resistor went from 7 to 6 um (about 600 Ohm): at 700 Ohm the zero fell
       low enough at ss_cold to lift the loop gain into a plateau near 0 dB.
     - Rows startup_peak and stable_loop.
   * - S5
     - The search started from mid-scale in reset, the highest drop of the search, right as the rails
       ramp.
     - medium
     - In reset the code is 0; mid-scale is set four periods before the first strobe.
     - Row startup_peak, and the rows of the calibration (calibrated_drop and its boundary, mismatch and
       settle rows).
   * - S6
     - At 99 pF the noise margin for the drawn core was 0.05 pA/rtHz.
     - high
     - CF is 200 pF. RREF CF is 5 us, so each trial code gets four periods and a search ends about
       460 us after reset.
     - Rows quiet_bias, calibrated_drop_boundaries and calibrated_drop_mismatch.
   * - F1
     - With the switch closed, as during every trial, the phase margin was 53.7 deg at ff_hot and 53.4
       deg at ff, 125 C, 4.5 V, against the plan's 55 deg: the sink's bypass (w 80) shunted the coupling
       from X. No row looked at the closed state.
     - medium
     - The sink's bypass went to w 1, l 4. That left the loop in a large swing with the 1.8 V rail
       late (R10), so it is now w 40, l 0.5, between the two failures (design notes, sink bypass).
     - Project row stable_loop_calibrating (loop bench with calibrating=1, at least 50 deg, the
       specification's limit): 62.4 deg at ff_hot, 1 kOhm with w 1, l 4, and 56.7 deg with w 40, l 0.5,
       extracted core (``signoff sim`` on 2026-12-23).
   * - F2
     - The startup bench held code 0x80 in reset, a state the logic no longer produces.
     - low
     - The startup bench holds code 0.
     - Row startup: 12.5 to 24.6 us at the three corners (``signoff sim`` on 2026-12-23).
   * - F3
     - The tracking bench's 1 pC step gave only 4 to 5 mV on the 200 pF CF, and it never took VF below
       VREFDAC, where the string's far end saturates: with -50 mV the time constant was 0.55 s at ss_cold
       and 1.00 s at ff_hot, against 0.21 and 0.45 s above.
     - low
     - The step is 2 pC, and the row runs both signs (step_sign). The documented figures are corrected.
     - Row track_tau at both signs: worst 0.83 s, ff_hot, negative step, on the extracted core
       (``signoff sim signoff/sevlume.toml track``, 2026-12-23).
   * - F4
     - With SETTLE_CYCLES not above TRIAL_CYCLES the logic never tries bit 7 (a 1 kOhm sensor would end
       325 mV low), and values over 15 wrap the 4-bit counter. The header said a start pulse reruns the
       search from mid-scale.
     - low
     - An elaboration check fails on such parameters (Icarus stops with the message). The header is
       corrected.
     - Built with SETTLE_CYCLES = 4 by hand: Icarus ends elaboration with the error. The logic bench runs
       the default parameters only.
   * - F5
     - The loop bench's T = H/(1 - H) rises back through 0 dB at 40 to 84 MHz, where VF reaches VS through
       the pair's gate capacitance. It is not a loop crossing, but a last-crossing or gain-margin figure
       taken from this bench would misread.
     - low
     - Stated in the bench. pm_deg takes the first falling crossing.
     - None beyond the note.
   * - F6
     - With the 5 V rail 100 us late and no start pulse, a 3 kOhm part ends at code 128, 1034.7 mV off.
     - low
     - The integration rule of R10 (reset held until both rails are good, or a start pulse after the
       5 V rail) is stated in the README.
     - Recorded runs in the design notes (rail order).
   * - F7
     - One period after bit 0 the half-unit step had settled only to 13 to 22 % of half an LSB (about
       1 mV at 3 kOhm), the whole settling budget. Worked by hand from RREF CF.
     - low
     - The switch opens four periods after the half-unit leg turns on.
     - Rows calibrated_drop and its boundary and mismatch rows.
