Design review
=============

The plan was read before design work began, by readers who had no part in it and worked concrete
cases by hand from the kit's model files. A second reading of the plan and the specification added
two cases (S1, S2). S3 is a change of the plan made while building. A second round read the first
built circuit with short single-block runs (R6 to R10). The repairs of that round changed the
architecture (S4 to S6), and one reader who had no part in them then worked cases against the changed
netlists, logic and benches with short runs of its own (F1 to F7). It found no missed specification row.
It did not run supply_step, power, dac or offset, the crossings of the calibration, or anything
extracted. A third round ran the built IP in the cases an integrator meets (sensor faults, rail
ramps, supply steps) and read the plan's sections on sensor faults and drawn blocks (R11 to R20).
The sensor monitor and the bounded preamp that answer it changed the architecture, so one more reader
who had no part in the design, given only the specification, the plan and the changed files, hunted
faults in them with runs of its own on the schematic (G1 to G11); its decks are in
``tests/cases/review/`` with a list of the commands. Of the fourth round, which read the drawn IP and
the plan's next sections, R28 to R30, R36 and R37 are mended here; the others wait for the work
they concern. None changes the architecture (blocks, ports, budgets and the plan's benches stay as they
were: the half leg keeps its port BH and its half unit, and follows the fix that R29 itself gives;
the DAC's reference loop gains a resistor inside the block and no port, and a bench of its own, as
R36 asks; R28 and R37 change only measurements and add a bench), so no fresh reviewer was called
for them.
Run D is the clean-clone ``.ci/run`` of commit "IP rows simulate the DAC from its schematic too, for
the CI budget; device rows back to the logic nodes at ff_hot" (2026-12-23), and run E the one of
commit "Flow script keeps our make's job flags from the flow's Makefile; plot captions name every
block extracted; layout notes for the split half leg" (2026-12-24), and run G the one of commit
"Decision bench feeds IREF with a PMOS mirror's compliance, as the calib bench does; review rows R28
and R37" (2026-12-24), as the README describes it. H1 came from a later run of the whole circuit
with IREF started late. Each finding but H1, a condition of use, is held by a bench or a row in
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
       (``make logic``, 2026-12-23, 1,062 checked results) checks that RSTSW falls at least one period after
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
   * - R11
     - An open or shorted sensor fully steers the preamp, and PREP or PREN holds 2.20 V (tt) to 2.31 V
       (ss_cold) on the comparator's 1.8 V input gates for as long as the fault lasts.
     - high
     - Each preamp output has a PMOS clamp to ground whose gate sits one VSG below a replica of the
       loads (CLAMP, about 1.25 times the output common mode).
     - Project row decision_input_max (decision_input bench, the preamp's input swept from 0 V to VDD
       with VCAL at 1.0 V, at most 1.5 V): 1.455 V at ss_cold, 1.153 V at ff_hot, every block extracted (run E, the README)
   * - R12
     - No fault is reported: an open sensor ends the search at code 0 with VR at 4.99 V, a short at
       code 255 with VR at 11 mV, and done rises either way.
     - high
     - The sensor monitor (OPEN on loop dropout, SHORT below about 0.3 V) and the logic's sensor_open
       and sensor_short, set after eight periods in a row once done is high.
     - Project rows flag_startup_us (1 MOhm and 10 Ohm from power-up) and flag_after_release_us (fault
       sequence on a trimmed 3 kOhm part), at most 200 us: 80 us and 93 us at the three corners
       (``signoff sim`` of the calib bench, 2026-12-23). Rows false_flags and false_flags_mismatch:
       no flag at 1, 2 and 3 kOhm at the three corners, nor in the 60 mismatch samples (run E, the README)
   * - R13
     - The merged extraction wrote ``m=`` alone, and the kit's mismatch term divides by mult, so every
       merged device had one finger's mismatch.
     - low
     - ``layout/merge_fingers.py`` writes ``mult=`` equal to ``m=``.
     - Row calibrated_drop_mismatch rerun: 4.50 mV at ff_hot, 3 kOhm, sample 5, with every block extracted (run E, the README); 6.54 mV in run D, with the DAC, preamp and comparator schematic; 5.68 mV in the clean-clone run before the
       preamp's filter resistor, which has its own mismatch draw, moved to res_high_po; 6.16 mV with
       ``m=`` alone
   * - R14
     - The level shifter's PMOS saw 5.66 V (6.16 V at a 5.5 V rail) on each release edge, as SHA dipped
       to -0.65 V.
     - low
     - About 0.39 pF of MIM on each cross-coupled node, 5 ns input edges through a poly
       resistor and MIM, and restoring currents of a few uA toward mid-rail (XMUA, XMUB, XMDA, XMDB),
       so that a pull-down turning off can no longer couple its node past a rail.
     - Project rows device_excess_v and device_excess_sequence_v: 0.096 V (tt) and 0.226 V (ss_cold) under the ratings; at ff_hot 0.0638 V
       over, the extracted comparator's latch at a strobe, no level shifter device among the
       eight worst (run E, the README); open in ``signoff/pending`` with four attempts in the design
       notes. On the schematic level shifter, in the clean-clone run of commit "Preamp bias gate filter in res_high_po, 431 um, in place of xhigh poly", none of its devices was among the eight worst
   * - R15
     - An open sensor at ff_hot pulled VG below ground (M6 gate to source 5.56 V).
     - low
     - Not reproduced on the current core: from power-up at ff_hot with 1 MOhm, VG stayed above
       -1 mV and VDD - VG peaked at 5.501 V (``signoff sim`` of the calib bench, 2026-12-23).
     - The device-voltage rows, which read every MOS of the core with 1 MOhm and in the fault
       sequence: at ff_hot with 1 MOhm the eight worst devices printed are the level shifter's 1.8 V
       input devices and kit buffers on the code lines, 0.0408 V over at worst (run D); in run E (the
       README) the comparator's latch and the buffers on CODE7 and CODE6, 0.0638 V over at worst. No
       device of the core is among them in either run
   * - R16
     - On the rail ramp the preamp's tail gate lagged VDD and the tail ran about 2.6 times its current:
       both outputs reached 2.36 V at tt on a healthy calibration, and 3.16 V with an open sensor.
     - high
     - The clamps of R11 bound each output against ground, and 5.4 pF from the bias gate to VDD makes
       the tail's gate ride up with the rail. With the 1.8 V rail late the DAC's legs pulled IBPA past 10 uA for a few us, so
       the bias gate line now runs through about 400 kOhm of poly into that capacitor.
     - Project row decision_ramp_max (decision_input bench, both rails ramped in 10 us with the sensor
       node at 0 V and on the rail, at most 1.5 V): 1.460 V at ss_cold, 1.290 V at tt, every block extracted (run E, the README)
   * - R17
     - A window around VCAL would flag healthy bridges as temperature and field move them after trim.
     - high
     - No window: OPEN is loop dropout and SHORT is VR below 0.15 to 0.5 V.
     - Project row monitor_quiet (a trimmed 1 or 3 kOhm part's sensor stepped to 0.7 and 1.25 times,
       both flags low): no flag at the three corners; row monitor_short_threshold and its 30 samples:
       0.30 to 0.34 V nominal, 0.296 to 0.361 V over the samples (``signoff sim`` of the monitor
       benches, 2026-12-23).
   * - R18
     - The new rows would have taken CI past 30 minutes.
     - medium
     - The flags and device voltages are read from the calibrations CI already runs, the monitor is
       measured on its own, the logic's filter in the logic bench, and one fault sequence runs a corner.
     - CI time: 21.3 minutes on the 8 cores for run E (the README), with every block extracted in the
       IP's rows, the main job first and the six block configurations and the macro beside the IP's;
       28.1 minutes in run D with the DAC, preamp and comparator still schematic there
   * - R19
     - The DAC's series unit stacks would not merge after extraction.
     - medium
     - Each leg's midpoints and cascode drains are strapped to one net a leg in the drawn DAC.
     - LVS of the drawn DAC matched, 56 devices since the half leg was split (``signoff/sevlume_dac.toml``,
       run E in the README); its 1,738 extracted devices merge into 77 instances.
   * - R20
     - The kit's buffers have no well taps.
     - low
     - A kit tap cell on either side of every buffer, in a 1.8 V row 98 um from the nearest 5 V well.
     - DRC and LVS of the macro passed, 295 devices and 20 ports (``signoff/sevlume_top.toml``, run
       E in the README; 297 before the half leg was split).
   * - G1
     - A sensor partly open, 5 to 10 kOhm, is never flagged: from power-up a 5 kOhm sensor ends at
       code 0 with VR at 1.51 V, and a trimmed 3 kOhm part stepped to 10 kOhm sits at 3.34 V, both with
       no flag. OPEN starts near 12 kOhm at 0.33 mA.
     - high
     - Not mended in the circuit: OPEN means dropout by the specification's definition, and a window
       on VR would flag healthy bridges (R17). The datasheet states that a code of 0 or 255 at done
       means a sensor outside the range, which the platform reads from the code, and gives the
       resistance at which OPEN rises for each trim.
     - Review cases ``calib`` at 5 kOhm and ``monitor_quiet`` at 3.333 times (commands in
       ``tests/cases/review/README.rst``): listed misses, not run in CI.
   * - G2
     - An open or short of 25 us across a strobe during the search gives a wrong code and no flag
       (1 kOhm at tt: code 127, 325 mV; 3 kOhm: code 128, 1034 mV).
     - high
     - Not mended: the logic ignores the monitor before done, since trial codes take a healthy part into
       dropout. The datasheet states the case.
     - Review cases review_open_search and review_short_search: listed misses, not run in CI.
   * - G3
     - The flag measurement's failed meas on a healthy run made signoff refuse every figure of the run.
     - high
     - The measurement looks for a flag's edge only where it crosses half the rail (design notes).
     - Rows false_flags, flag_startup_us and the device rows give figures (calib bench, 2026-12-23).
   * - G4
     - The calib bench's ideal 10 uA reference drove IREF to 81 V with the rails down.
     - high
     - The bench's source has a PMOS mirror's compliance (design notes).
     - The device-voltage rows; IREF stays below VDD.
   * - G5
     - With the 1.8 V rail 200 us late the DAC's bias legs run high as its cascodes come up, and PREN
       reaches 2.065 V at ss_cold (1.89 V at tt).
     - medium
     - The preamp's bias gate filter of R16 (400 kOhm into 5.4 pF); the decision_input
       bench runs a second pair of paths whose 1.8 V rail comes 200 us late, and folds them into the
       same rows.
     - Rows decision_input_max and decision_ramp_max, which take the worse of the two rail
       orders: 1.455 and 1.460 V at ss_cold, every block extracted (run E, the README)
   * - G6
     - In the fault sequence at ff_hot a short kicked SCOMP below ground and put 5.69 V from gate to drain
       on the monitor's XMNS; DOPEN rose 51 mV above the rail as the sensor opened.
     - medium
     - A cascode with its gate on the 1.8 V rail above XMNS, and 100 fF on DOPEN and DSHORT.
     - Device rows in the fault sequence: 0.0638 V over at ff_hot, the extracted comparator's latch and
       the CMPOUT buffer at strobes; no monitor device among the eight worst (run E, the README); open in
       ``signoff/pending``
   * - G7
     - The comparator's DP and DN rise to 2.20 V at ff_hot (2.055 V at tt) at each strobe, against the
       1.98 V rating, and the latch's inner nodes dip below ground.
     - medium
     - The comparator takes its clock through about 25 kOhm into 0.3 pF (7 ns edges), so
       the tail turns on before the precharge devices are off; NAND foot devices narrowed to 0.42 um;
       20 to 40 fF of MIM on DP, DN, XP, XN and the latch's inner nodes.
     - Device rows: under the ratings at tt and ss_cold; at ff_hot the extracted comparator's latch is
       0.0638 V over at a strobe (run E, the README), open in ``signoff/pending``
   * - G8
     - The level shifter still put 5.544 V on XMPB at ff_hot.
     - low
     - See R14.
     - See R14.
   * - G9
     - A fast release of a short lifted the SHORT buffer's input 40 mV above a 1.98 V rail.
     - low
     - The 100 fF on DSHORT of G6 slows the edge.
     - Review case review_monitor_fast at ff_hot: 0.0225 V over after the change, 0.0406 V before
       (``signoff sim`` through ``tests/cases/review/review.toml``, 2026-12-23); a listed miss.
   * - G10
     - At ff_hot the preamp's clamps conduct about 1 uA a side at balance and take the gain from 10.05 to
       8.14; CLAMP sits only 0.18 V above the output common mode.
     - low
     - Accepted: the gain lost at balance is still ahead of the comparator's offset, and the
       offset rows hold at every corner.
     - Rows decision_offset and decision_offset_nominal on the extracted preamp and comparator: sigma
       1.13 mV at ff_hot over 30 samples, nominal -0.078 mV at tt and +0.047 mV at ff_hot (run E, the
       README)
   * - G11
     - An open that comes and goes in bursts of seven periods is never flagged.
     - low
     - Accepted: the filter of eight periods in a row is the specification of the logic, and a start
       pulse or reset clears a flag. The datasheet states it.
     - Review case flag_filter_tb.sv (Icarus): seven periods give no flag, eight set it.
   * - R28
     - The flag measurement read each flag at the last time point as printed. A fault sequence with
       50 us faults stops at 2.772 ms, the printed value rounds past the last sample, every find
       fails and no flag figure is given.
     - low
     - The rail and both flags are read at the last sample by index. The maxima of the step flags
       run up to the end, where ngspice clamps a time past the last sample, and stay as they were.
     - Measurement tests with stops that print past their last sample, 2.772 ms (healthy runs, and
       the step flags) and 3.262 ms (fault sequence): the old include failed all four new checks of
       the flag measurement, the new one passes them (``make measure-tests``, 2026-12-24).
       flag_after_release_us read 103 us at tt on the new include, as in run E (``signoff sim
       signoff/sevlume.toml calib --corner tt --at rsens=3000 --at sequence=1``), and 103 us at
       every corner in run G.
   * - R29
     - With the drawn DAC in the benches the midpoint of the half leg's four-device stack read 7.0 V
       for 0.3 us at ss_cold while VDD was at 2.6 V, its neighbours near 0.2 V: a figure of the
       solver on a floating node, which the device rows carried as 0.383 V over.
     - medium
     - The half leg is one unit stack under two half-width cascodes with a common source, one into
       SUM under BH and one into VDD18, always on, so no node of the leg floats (design notes,
       "Half-leg midpoint in the drawn DAC at ss_cold").
     - Device rows at ss_cold on the redrawn DAC: 0.226 V under the ratings at worst, every device under (0.383 V over before) (run E, the README); the 1 MOhm deck
       with abstol 1e-14 read -0.225 V (ngspice on that run folder's deck, 2026-12-24, design notes). dac_gain, model_dac_dnl and calibrated_drop_boundaries met
       (run E).
   * - R30
     - In a fresh clone ``make``, the README's main job, stopped at once (no extraction built), and
       after ``make extract`` it ran 13 simulations and exited 2, since flag_startup_us has no value at
       2 kOhm.
     - high
     - ``make`` builds the logic and every extraction and runs one calibration from a configuration
       with no rows (``signoff/records/sevlume_records.toml``), then prints the code, drop and
       current; ``.ci/run`` runs it before ``make test``.
     - ``.ci/run`` in a clean clone with an empty HOME (run E): the main job printed code 67, drop
       error 2.84 mV, 0.4986 mA, 2.5 minutes after the start of the run.
   * - R36
     - The DAC's reference loop (IREF, the follower onto the gate line, the reference mirror) had no
       stability row. Broken at the follower's gate on the schematic it read 48, 49 and 45 deg at
       tt, ss_cold and ff_hot, and the drawn gate line adds its wiring to the second pole.
     - high
     - A nulling resistor of 75 um of res_high_po (about 70 kOhm) in series with the 5.4 pF puts
       a zero near the gate line's pole (design notes, "DAC reference loop short of margin").
     - Row dac_reference_pm, at least 55 deg, in the DAC's configuration and the IP's, from the
       dac_loop bench: on the extracted DAC 42.2, 43.8 and 39.8 deg before, 87.4, 85.3 and 80.6
       deg after (``signoff sim signoff/sevlume_dac.toml dac_loop --corner tt,ss_cold,ff_hot``,
       2026-12-24); ``signoff run signoff/sevlume_dac.toml`` ended SIGNOFF PASS. In run G the
       row read 80.6 deg at worst (ff_hot) in both the DAC's and the IP's configurations, and
       dac_gain (-0.066 %), model_dac_dnl (0.0095 LSB) and every calibration row stayed met; run F
       had missed decision_ramp_max on the bench's ideal reference source (design notes, "Ideal
       reference source in the decision bench").
   * - R37
     - The checked search planned next leans on a decision noise well under 0.2 mV against an LSB of
       2.9 to 8.8 mV, and no bench estimated it.
     - low
     - The decision_noise bench estimates it from .noise: the preamp's output noise from 1 Hz to
       10 GHz and the comparator's input pair over 1/(2T) of its integration time T, with the
       operating point held halfway through the integration, both referred to VR by the preamp's
       gain (datasheet, "Decision noise"). An estimate, and it says so.
     - Row decision_noise_mv, at most 0.3 mV: 0.045, 0.062 and 0.060 mV at tt, ss_cold and ff_hot
       with the preamp, comparator and DAC extracted (``signoff sim signoff/sevlume.toml
       decision_noise``, 2026-12-24); the same in run G.
   * - H1
     - IREF starting during the search ended it on a wrong code, with no flag and the sensor drop
       swinging after release.
     - medium
     - Datasheet: IREF flows before reset ends, steady until done.
     - None: a condition of use.
