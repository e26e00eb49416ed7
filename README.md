# Sevlume

Sevlume is a bias IP for tunnel magnetoresistive sensors of 1 to 3 kOhm on SKY130. It drives the
sensor with a quiet current of 0.33 to 1.0 mA whose noise is set by a 2.5 kOhm feedback resistor rather
than by the current-source transistor, and a start-up calibration trims the sensor's drop to 1.0 V. A
two-stage op-amp holds the source of PMOS MCS at a filtered reference VF, so the current is
I = (VDD - VF)/RFB. An 8-bit NMOS current DAC pulls IDAC through RREF (25 kOhm, ten times RFB from the
same resistor unit), so I = 10 IDAC whatever the 5 V rail does. A PMOS pseudo-resistor and 200 pF to VDD
filter the reference, and a PMOS reset switch across the pseudo-resistor lets it follow the DAC while the
SAR logic searches for the code. The pseudo-resistor is a filter, not a hold: its PMOS string runs in
weak-inversion triode with its gates biased from a replica, about 2.3 GOhm at tt, so after release VF
keeps tracking VREFDAC with a time constant of 0.3 to 0.8 s as the temperature moves RFB and RREF
together. The op-amp's tail and output-sink gates are filtered from their bias the same way.

```
 VDD ──┬──────────────┬──────────────────────────────────────┐
       RREF 25k       RFB 2.5k                               │
       │ VREFDAC      │ VS                                   │
       ├──[switch]──┐ ├──(-)┐                                │
       ├─[pseudo-R]─┴─┼─VF─(+) op-amp ── VG ── MCS ── OUT ───┼── sensor Rs ‖ 20 pF
       │        CF 200p to VDD                    │          │
  DAC (8 bit + half, NMOS) ◄── CODE, HALF         preamp (+), VCAL 1.0 V (-), outputs clamped
  IREF 10 uA in; IBMON leg ──► monitor            StrongARM comparator ── CMPOUT
  monitor: X (op-amp) in dropout ──► OPEN ; OUT below 0.3 V ──► SHORT   (no clock)
  sevlume_cal (SAR, 100 kHz) ◄── CMPOUT, OPEN, SHORT ; ──► CODE, HALF, RSTSW, CMPCLK,
                                                          done, sensor_open, sensor_short
```

## Results

The figures below come from run G: one run of `.ci/run` in a clean clone of commit "Decision
bench feeds IREF with a PMOS mirror's compliance, as the calib bench does; review rows R28 and
R37", on 2026-12-24, with an empty HOME: `make`, the main job (one calibration, which printed code
67 and a drop error of 2.84 mV, 3.1 minutes after the start), then `make test` (the 251 measurement
tests, then `signoff run` on every configuration in `signoff/`). It took 24.7 minutes on the 8
cores and exited 0. The seven block and macro configurations ended SIGNOFF PASS and the IP's
SIGNOFF OPEN: every row was met except device_excess_v and device_excess_sequence_v at ff_hot,
which are in `signoff/pending`. Run F, the same `.ci/run` on the commit before it, ended the IP's
configuration SIGNOFF FAIL on decision_ramp_max (1.556 V at ff_hot), from the bench's ideal
reference source (design notes, "Ideal reference source in the decision bench"). The same `.ci/run`
in a clean clone beside `../shared`, with `CI=true` and an empty HOME, of commit "Datasheet: IREF
flows before reset ends and stays steady until done; start-up row names its conditions" (documents
and pictures only since run G), took 25.0 minutes on the 8 cores and exited 0 with the same verdicts
and figures (code 67, 2.84 mV); there the locked rows were compared and passed. Run H, the same
run of commit "Layout: NPC 0.1 um around every contact on poly (licon.15) in each block, and a check
of it", whose merged extractions are byte for byte those of the commit before, took 22.8 minutes and
exited 0 with the same verdicts and figures; the locked rows were compared and passed, and `make
layout-rules` found no miss of licon.15 on the six blocks and the macro. The same run of commit
"Design note on NPC short of licon.15; the layout rule check claims no more than it checks"
(documents, the check's docstring and wrapped lines since run H) took 27.1 minutes on the 8 cores
and exited 0 with the same verdicts and figures, the lock compared and passed.

In every bench each block is its extracted layout, Magic's capacitance extraction with the parallel
fingers merged (`make extract`), with estimated wire loads between blocks; the kit's buffers are
their SPICE netlists. Each figure is the worst over tt, ss_cold and ff_hot and the sensors listed.

| Row | Limit | Worst figure | Where | Source | Trim state |
|---|---|---|---|---|---|
| quiet_bias | at most 4.5 pA/rtHz | 4.25 | ff_hot, 1 kOhm | every block extracted | nominal code, switch open, sensor noise excluded |
| quiet_bias_typical (stretch) | at most 3.5 pA/rtHz | 3.33 | tt, 1 kOhm | every block extracted | as above |
| calibrated_drop | at most 20 mV | 2.99 | ss_cold, 2 kOhm (1, 2, 3 kOhm) | whole circuit, every block extracted | calibrated, 100 us after release |
| function_typical | at most 20 mV | 2.84 | tt, 2 kOhm | whole circuit, every block extracted | calibrated, logic in d_cosim |
| untrimmed_drop (stretch) | none | -325.7 to +1029.7 mV | 1 to 3 kOhm | whole circuit, every block extracted | code 0x80 |
| decision_offset | sigma at most 2.5 mV | 1.13 | ff_hot, 30 samples | extracted preamp and comparator | untrimmed |
| stable_loop | at least 50 deg | 61.3 | ff_hot, 1 kOhm | every block extracted | nominal code, switch open |
| headroom | at most 1 % | 0.00034 | ff_hot | every block extracted | nominal code for 1.0 mA |
| clean_release | at most 0.5 % | 0.015 | ff_hot, 3 kOhm | every block extracted | nominal code, switch opening |
| startup | at most 50 us | 10.7 | ss_cold, 2 kOhm, ideal 10 uA IREF before the rails, 10 us ramp | every block extracted | reset state |
| power | at most 6 mW | 5.51 | tt | every block extracted | 1.0 mA, comparator clocked, monitor on |
| model_agreement (1 and 3 kOhm) | at most 2 % | 0.29 | ff_hot, 1 kOhm (one code apart, design notes) | model against the whole circuit, every block extracted | calibrated |
| logic_bench | 0 failures | 0 | 1,062 checked results | RTL and model in Icarus | every code, start and reset cases, sensor faults, glitches and drift |
| logic_reset | 0 unknown outputs | 0 | from reset on | RTL and model in Icarus | |
| flow_violations | 0 | 0 | slow and fast Liberty | stock OpenROAD flow, sky130hd | |
| flow_setup_slack | at least 0 ns | 7995 | slow and fast Liberty, 5 % derate | routed logic | 100 kHz clock |
| flow_hold_slack | at least 0 ns | 0.197 | slow and fast Liberty, 5 % derate | routed logic | 100 kHz clock |

Our own rows, in `signoff/sevlume.toml`, from the same run:

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| hold_error (VF - VREFDAC, switch open) | at most 1 mV | 0.000029 | ff_hot, 3 kOhm | every block extracted |
| supply_step (VR after a 0.1 V step of VDD) | at most 20 mV | 0.986 | ff_hot, 3 kOhm | every block extracted |
| track_tau (VF, tail and sink gates after a 10 mV offset) | at most 10 s | 0.83 | ff_hot, 1 kOhm | every block extracted |
| stable_loop_calibrating (switch closed) | at least 50 deg | 56.7 | ff_hot, 1 kOhm | every block extracted |
| dac_gain | within 2.5 % | -0.066 | ff_hot | extracted DAC |
| dac_reference_pm (the DAC's reference loop, code 128) | at least 55 deg | 80.6 | ff_hot (87.4 at tt, 85.3 at ss_cold) | extracted DAC |
| settle_before_search | at least 60 us | 63.0 | every corner | whole circuit, every block extracted |
| startup_peak | at most 2.2 V | 2.03 | ff_hot, 3 kOhm | whole circuit, every block extracted |
| calibrated_drop_1v8_late (1.8 V rail and reset 200 us late) | at most 20 mV | 2.89 | ff_hot, 3 kOhm | whole circuit, every block extracted |
| calibrated_drop_mismatch | at most 20 mV, every sample | 4.60 | ff_hot, 3 kOhm, sample 5 of 10 | whole circuit, every block extracted |
| calibrated_drop_boundaries | at most 20 mV | 4.62 | ss_cold, 2045 Ohm | whole circuit, every block extracted |
| model_dac_dnl (worst DNL of the DAC law the model takes) | at most 0.5 LSB | 0.0095 | ff_hot | extracted DAC |
| decision_input_max (higher preamp output, input swept 0 V to VDD) | at most 1.5 V | 1.455 | ss_cold | extracted preamp, comparator and DAC |
| decision_ramp_max (preamp outputs during the rail ramps, both rail orders) | at most 1.5 V | 1.460 | ss_cold | extracted preamp, comparator and DAC |
| decision_offset_nominal (systematic offset, nominal sample) | within 1 mV | -0.078 | tt and ss_cold (+0.047 at ff_hot) | extracted preamp and comparator |
| decision_noise_mv (preamp and comparator referred to VR, an estimate from .noise) | at most 0.3 mV rms | 0.062 | ss_cold (0.046 at tt, 0.060 at ff_hot) | extracted preamp, comparator and DAC |
| monitor_short_threshold | 0.15 to 0.5 V | 0.299 to 0.338 | ff_hot to ss_cold | extracted monitor |
| monitor_short_threshold_mismatch (30 samples a corner) | 0.15 to 0.5 V | 0.284 to 0.350 | ff_hot, sample 3 (low end) | extracted monitor |
| monitor_supply | at most 20 uA | 6.24 | ff_hot | extracted monitor |
| monitor_quiet (trimmed 1 and 3 kOhm stepped to 0.7 and 1.25 times) | 0 flags | 0 | every corner | every block extracted |
| false_flags (calibrations at 1, 2 and 3 kOhm) | 0 flags | 0 | every corner | whole circuit, every block extracted |
| false_flags_mismatch (the calibrated_drop_mismatch samples) | 0 flags | 0 | every sample | whole circuit, every block extracted |
| flag_startup_us (1 MOhm and 10 Ohm from power-up) | at most 200 us | 80 | every corner | whole circuit, every block extracted |
| flag_after_release_us (fault sequence, 3 kOhm) | at most 200 us | 103 | every corner | whole circuit, every block extracted |
| fault_recovery_mv (drop error 1 ms after the open ends) | at most 20 mV | 2.68 | ff_hot | whole circuit, every block extracted |
| device_excess_v (calibrations from the rail ramp, 1 kOhm to 1 MOhm and 10 Ohm) | at most 0 V | 0.0638, unmet | ff_hot, 3 kOhm (-0.096 at tt, -0.226 at ss_cold) | whole circuit, every block extracted |
| device_excess_sequence_v (fault sequence) | at most 0 V | 0.0638, unmet | ff_hot (-0.096 at tt, -0.260 at ss_cold) | whole circuit, every block extracted |

The two device rows are open at ff_hot only, where the rails sit at the devices' ratings, and stay in
`signoff/pending` after four attempts (design notes, "Device voltages at ff_hot" and "Code lines
coupled in the drawn DAC"). In run G, as in run E, the worst devices were the extracted comparator's latch, 2.044 V
at the first strobe, and the CMPOUT buffer, 2.039 V. With the drawn DAC's first half leg, whose
inner nodes floated, the rows also read 0.383 V over at ss_cold; the half leg is now one unit stack
under two cascodes that share its current, and ss_cold is met (design notes, "Half-leg midpoint in
the drawn DAC at ss_cold").

Each drawn block and the macro (same run, the Layout section below) passed the kit's KLayout DRC deck and
Magic's full rules with no error, matched in LVS and met its row. The planted faults were caught:
switch_well_on_vdd (the switch's n-well on VDD) by hold_error, mcs_well_on_vdd (MCS's well strapped
to VDD in the drawn core) by LVS, dac_leg_one_unit_short (bit 6 of the DAC one unit short, in the
schematic and the drawn DAC) by model_dac_dnl on the extracted DAC, last_bit_index (the search
stopping at bit 1) and flag_count_seven (a flag set after seven periods instead of eight) by
logic_bench, monitor_reference_tap (the short detector's reference taken from the wrong point of its
divider, in the schematic and the drawn monitor, 0.10 V) by monitor_short_threshold on the extracted
monitor alone, and dac_cascode_gate_swap (half of bit 7's cascode gated by B6 in the drawn DAC) by
the DAC's LVS. The crossings of the supply, temperature and passive ranges (`make crossings`, outside CI) ran on the commit of run G with every block extracted and ended SIGNOFF PASS (design notes, crossings, "With the DAC's nulling resistor"). The plot in the Calibration section and the datasheet's curves are from `make plots` on 2026-12-24, on the commit of run G, with every block extracted; the macro's picture from `make layout-png` on the same commit.

## Running

From the project's root, the two commands that `.ci/run` runs on a clean clone, in this order:

```
make               # builds the logic and every extraction, calibrates a 2 kOhm sensor at typical and prints the code, the drop and the current (3.1 minutes in run G on a clean clone, the install of build/venv included)
make test          # runs the measurement tests, builds the layouts and extractions, runs signoff on every configuration in signoff/, prints signoff/pending (24.7 minutes with the main job in run G)
```

## Blocks

| Block | File | Rail | Contents |
|---|---|---|---|
| sevlume_core | ip/sevlume_core.spice | 5 V | op-amp with filtered tail and pushing output sink, MCS, RFB, RREF, pseudo-resistor with its replica bias, PMOS reset switch, CF |
| sevlume_dac | ip/sevlume_dac.spice | 5 V, 1.8 V gates | reference leg, fixed 30 uA leg, eight binary legs, half-unit leg, bias legs (op-amp, preamp, monitor) |
| sevlume_preamp | ip/sevlume_preamp.spice | 5 V | PMOS pair with grounded res_high_po loads, 0.9 V output common mode, each output clamped to ground below 1.5 V, bias gate on VDD through 5.4 pF |
| sevlume_comp | ip/sevlume_comp.spice | 1.8 V | StrongARM with SR latch |
| sevlume_lvlshift | ip/sevlume_lvlshift.spice | 1.8 V to 5 V | drives the reset switch gate SWB |
| sevlume_monitor | ip/sevlume_monitor.spice | 5 V, 1.8 V outputs | replica of the second-stage PMOS on X for loop dropout (OPEN), PMOS comparator of OUT against 0.3 V for a short (SHORT), no clock |
| sevlume_top | ip/sevlume_top.spice | both | the leaves and the kit buffers on the logic pins; the benches add estimated wire loads between blocks from benches/top_wires.sp |
| sevlume_cal | rtl/sevlume_cal.sv | 1.8 V | SAR calibration and the sensor flags (OPEN and SHORT high for eight periods after done), run in d_cosim under Icarus; it stays RTL for the platform's digital flow, closed here by its own flow script |
| sevlume_model | model/sevlume_model.sv | | real-number model of the IP around sevlume_cal, for Icarus |

## Pins of sevlume_top

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VDD18, VSS | supply | 4.5 to 5.5 V, 1.62 to 1.98 V, 0 V | 5 V rail, 1.8 V rail, ground |
| IREF | input | current | sinks the 10 uA bench reference current |
| VCAL | input | 1.0 V | target of the sensor drop |
| OUT | output | current | bias current into the sensor |
| CODE0..CODE7, HALF | input | 1.8 V logic | DAC code and the half-unit leg |
| RSTSW | input | 1.8 V logic | high closes the reset switch |
| CMPCLK | input | 1.8 V logic | comparator strobe, rising edge |
| CMPOUT | output | 1.8 V logic | high when VR > VCAL at the last strobe |
| OPEN | output | 1.8 V logic | high while the current loop is out of regulation (sensor open), continuous |
| SHORT | output | 1.8 V logic | high while VR is below about 0.3 V (sensor shorted), continuous |

## Calibration

sevlume_cal runs on a 100 kHz clock. In reset the switch is closed, the code is 0 (the smallest current)
and the half-unit leg is off, so the rails ramp with the bias at its lowest. For seven periods after reset
the bias and the reference settle before the first strobe (at least 60 us, so a search that starts as the
rails come up never decides on a rising current), and four periods before that strobe the code steps to
mid-scale. Each bit then takes five periods: the trial code is set, CMPCLK rises four periods later, since
RREF CF is 5 us, and at the next edge the bit is cleared if CMPOUT is high. The edge that writes bit 0
turns on the half-unit leg, so the result rounds rather than truncates, and four periods later, once the
reference has settled with the half-unit leg, RSTSW falls and done rises, about 460 us after reset. A start pulse runs the search again.

| Event | Period after reset |
|---|---|
| code steps to mid-scale (bit 7 trial) | 3 |
| first strobe (bit 7) | 7 |
| bit 7 written, bit 6 trial set | 8 |
| bit k written | 8 + 5 (7 - k) |
| bit 0 written, half-unit leg on | 43 |
| RSTSW falls, done rises | 47 |

The search needs the 5 V rail and IREF. Reset must be held until both rails are good and IREF
flows, and IREF kept steady until done (datasheet, "Rail order and reset"); if the 5 V rail comes up
after reset is released, the search runs without it and ends wrong, and a start pulse once the rail is
up reruns it and finds the right code (calib bench with the 5 V rail 200 us late, in the design notes).

![Calibration of a 3 kOhm sensor at tt](doc/calibration_tt_3k.png)

## Layout

Every analog block is drawn by its own klayout.db script in `layout/`, with the kit's device
generators and our own placement, wiring and matching, and signed off alone by its configuration in
`signoff/`: the kit's KLayout DRC deck and Magic's rules, LVS, Magic's capacitance extraction and one
row on the extracted block at tt, ss_cold and ff_hot (samples at tt where the row is a mismatch
figure). `layout/sevlume_top.py` places the six blocks and the kit's pin buffers with tap cells in a
1.8 V row, joins them by straight met3 stubs onto one met4 channel track a net, puts the 20 pins on
met3 at the bottom edge and writes the LEF abstract. `make layout-rules`, part of `make test`,
checks a rule of the kit that its KLayout deck does not run, NPC 0.1 um around every contact on
poly (licon.15), on each drawn block and the macro. The figures are from run G (Results).

| Block | Size | LVS | Row on the block alone | Worst figure |
|---|---|---|---|---|
| sevlume_core | 452 x 952 um | match | core_gain, within 2.5 % | 0.0026 % (tt) |
| sevlume_dac | 455 x 357 um | match | dac_gain_extracted within 2.5 %; dac_dnl_extracted at most 0.5 LSB; dac_reference_pm at least 55 deg | -0.066 %, 0.00032 LSB and 80.6 deg (ff_hot) |
| sevlume_preamp | 182 x 365 um | match | preamp_offset_extracted, sigma of 30 samples at most 2.5 mV | 0.86 mV (tt) |
| sevlume_comp | 159 x 218 um | match | comp_decision_1mv, wrong decisions at +-1 mV, 0 | 0 at every corner |
| sevlume_lvlshift | 56 x 204 um | match | lvlshift_levels, at most 50 mV | 0.006 mV (ff_hot) |
| sevlume_monitor | 161 x 294 um | match | monitor_short_threshold_extracted, 0.15 to 0.5 V | 0.299 to 0.338 V |
| sevlume_top (macro) | 912 x 1405 um | match, 297 devices and 20 ports; LEF check passed | calibrated_drop_macro, 2 kOhm at tt on the macro's merged extraction, at most 20 mV | 2.91 mV |

In the IP's rows below every block is its merged extraction: Magic's capacitance extraction with
the parallel fingers merged (`make extract`). Between blocks the benches add estimated wire loads;
only calibrated_drop_macro runs on the macro's own wiring, from the macro's extraction merged the
same way.

![The macro as placed](doc/sevlume_top_layout.png)

## Other targets

```
make measure-tests # the short tests of the benches' own measurements (tests/README.rst)
make layout        # draws the six blocks and the macro into build/layout/, with the macro's LEF (make layout-png renders doc/sevlume_core_layout.png and doc/sevlume_top_layout.png)
make layout-rules  # checks NPC around every contact on poly (the kit's licon.15) on each drawing
make extract       # extracts each drawn block and merges its parallel fingers into the netlists the benches simulate
make logic         # the calibration logic's self-checking bench and reset test, around the model
make flow          # the stock OpenROAD flow of sevlume_cal (make flow-png renders doc/sevlume_cal_routed.png)
make model-sweep   # the model over the sensor range and mismatch draws, a record outside CI
make crossings     # each block's shortest bench at the crossings of the ranges, outside CI
make retemp        # trims at one temperature and runs at another, a record outside CI
make plots         # the datasheet curves in doc/
```

`make crossings` runs `signoff/crossings/sevlume_crossings.toml`, and `make` and `make plots` run
benches of `signoff/records/sevlume_records.toml`, which holds no row; `make test` reads only the
configurations directly in `signoff/`, and `signoff/extract/sevlume_top.toml` serves only the
macro's extraction. `SIGNOFF_FLAGS="-j 2"` limits the cores that crossings and plots use. The last
results of the crossings are in `doc/design_notes.rst`.

The project needs `signoff`, the project's sign-off command, on the PATH, with ngspice (with d_cosim and
Icarus support), Icarus Verilog, Verilator, Magic, netgen, KLayout, OpenROAD-flow-scripts under
`FLOW_HOME` and the SKY130 kit under `PDK_ROOT`. The kit's KLayout device generators need gdsfactory
8.5.0, which `make layout` installs from PyPI into `build/venv`. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which `make test` prints, with the reason for each row.

## Documents

- `doc/datasheet.rst`: the IP as the platform sees it, with every figure, its source and trim state.
- `doc/design_review.rst`: the findings of the plan's review, their fixes and the tests that hold them.
- `doc/design_notes.rst`: design failures met while building, with cause and fix, and the crossings.
- `layout/README.rst`: the six drawn blocks and the macro, their floorplans, matching, wells and sign-off results.
- `model/README.rst`: the real-number model, its equations and parameters.
- `flow/README.rst`: the OpenROAD flow of the calibration logic.
- `tests/README.rst`: the tests of the benches' own measurements.
