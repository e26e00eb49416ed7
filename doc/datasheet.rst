Sevlume datasheet
=================

Sevlume biases a tunnel magnetoresistive sensor of 1 to 3 kOhm with a quiet current of 0.33 to 1.0 mA
on SKY130, and trims the sensor's drop to 1.0 V at start-up. The current is set by the drop across a
2.5 kOhm feedback resistor RFB, I = (VDD - VF)/RFB, which a two-stage op-amp holds by driving the PMOS
MCS. The reference VF comes from an 8-bit NMOS current DAC pulling IDAC through RREF (25 kOhm), so
I = IDAC RREF/RFB = 10 IDAC whatever the 5 V rail does. A PMOS pseudo-resistor and CF (200 pF to VDD)
filter the reference far below 10 kHz, and a reset switch across the pseudo-resistor lets VF follow the
DAC while the SAR logic searches. After release the pseudo-resistor keeps VF tracking VREFDAC with a
time constant under a second, so the trim holds as the temperature moves RFB and RREF together.

The noise at 10 kHz is RFB's thermal noise plus the op-amp's input noise over RFB, 3.33 pA/rtHz at
typical (run G below). MCS's own noise is divided by the loop gain, which is at least 250 (48 dB) at
10 kHz on the extracted core (``signoff sim signoff/records/sevlume_records.toml loop --corner
tt,ss_cold,ff_hot --at rsens=1000,3000``, 2026-12-23).

Pins and rails
--------------

=================  =========  ==================  ============================================
Pin                Direction  Level               Function
=================  =========  ==================  ============================================
VDD                supply     4.5 to 5.5 V        5 V rail: core, DAC, preamp, level shifter
VDD18              supply     1.62 to 1.98 V      1.8 V rail: comparator, logic, code buffers
VSS                supply     0 V                 ground
IREF               input      10 uA               reference current, sunk into the IP
VCAL               input      1.0 V               target of the sensor drop
OUT                output     0.30 to 1.05 mA     bias current into the sensor
CODE0..CODE7       input      1.8 V logic         DAC code from sevlume_cal
HALF               input      1.8 V logic         half-unit leg from sevlume_cal
RSTSW              input      1.8 V logic         high closes the reset switch
CMPCLK             input      1.8 V logic         comparator strobe, rising edge
CMPOUT             output     1.8 V logic         high when VR > VCAL at the last strobe
OPEN               output     1.8 V logic         high while the current loop is out of regulation
SHORT              output     1.8 V logic         high while VR is below about 0.3 V
=================  =========  ==================  ============================================

The calibration logic sevlume_cal (``rtl/sevlume_cal.sv``) drives CODE, HALF, RSTSW and CMPCLK from
CMPOUT, and filters OPEN and SHORT into its sensor flags. Its own pins are clk (100 kHz), rst_n, start,
cmp, monitor_open, monitor_short, code[7:0], half, rst_sw, cmp_clk, done, sensor_open and sensor_short.

Operating conditions
--------------------

=========================  ==============================================================
Quantity                   Range
=========================  ==============================================================
5 V rail                   4.5 to 5.5 V
1.8 V rail                 1.62 to 1.98 V
Temperature                -40 to 125 C
Sensor                     1 to 3 kOhm, with 20 pF in parallel
Calibration clock          100 kHz
IREF                       10 uA, from the platform, flowing before reset ends and steady
                           until done (see "Rail order and reset")
VCAL                       1.0 V through about 1 kOhm, from the platform
=========================  ==============================================================

The current follows the DAC law IDAC = (102 + code + half/2) Iu with Iu = 75 uA/255, so the output
LSB is 2.94 uA, 2.9 mV of drop on 1 kOhm and 8.8 mV on 3 kOhm. The nominal codes are 238 for 1 kOhm,
68 for 2 kOhm and 11 for 3 kOhm.

Inside the DAC, IREF drives a follower onto the gate line of every mirror leg, and the reference leg
sinks IREF: a loop whose dominant pole is the 5.4 pF on IREF, with a nulling resistor in series,
and whose second pole is the gate line. On the extracted DAC at code 128 (``signoff sim
signoff/sevlume_dac.toml dac_loop --corner tt,ss_cold,ff_hot``, 2026-12-24; our row
dac_reference_pm asks at least 55 deg):

=======  ========  ====================  ============
Corner   DC gain   Unity-gain frequency  Phase margin
=======  ========  ====================  ============
tt       98.5 dB   0.88 MHz              87.4 deg
ss_cold  84.4 dB   1.37 MHz              85.3 deg
ff_hot   101.3 dB  0.57 MHz              80.6 deg
=======  ========  ====================  ============

Calibration
-----------

In reset the switch is closed, the code is 0 (the smallest current) and the half-unit leg is off. For
seven periods after reset the bias settles, and four periods before the first strobe the code steps
to mid-scale. Each bit then takes five periods: the trial bit is set, CMPCLK rises four periods later,
and at the next edge the bit is cleared if CMPOUT is high. The edge that writes bit 0 turns on the
half-unit leg, so the result rounds rather than truncates. Four periods later RSTSW falls and done
rises, and the code holds until the next reset or start pulse.

=================================  =======================  ===================
Event                              Clock edge after reset   Time after reset
=================================  =======================  ===================
code steps to mid-scale            3
first strobe (bit 7)               7                        63 us
bit k written                      8 + 5 (7 - k)
bit 0 written, half-unit leg on    43
RSTSW falls, done rises            47                       463 us
=================================  =======================  ===================

The times are those of the calib bench at tt (``signoff sim signoff/sevlume.toml calib --corner tt
--at rsens=1000``, 2026-12-23), where reset ends 12 us after the rails start and 3 us before a clock
edge. They move by up to one period with the phase of reset against the clock.

.. image:: calibration_tt_3k.png

Decision noise
--------------

Each strobe compares VR with VCAL through the preamp, whose gain of 8 to 18 divides the comparator's
own noise. ngspice has no periodic noise analysis and its devices are silent in a transient, so the
decision noise below is an estimate from .noise. The comparator's input pair integrates onto DP and
DN for a time T, from their leaving the rail to XP and XN doing so, before the latch takes over;
that is a noise bandwidth of 1/(2T) for the comparator's own noise. We count the preamp's output
noise from 1 Hz to 10 GHz, more than the integration takes from it, and the comparator's input noise
from 1 Hz to 1/(2T), with its operating point held where DP and DN pass halfway through the
integration; both are referred to VR against VCAL by the preamp's DC gain and summed in power.

=========  ==============  ==========  ==========  ==========  =======  ===============
Corner     Decision noise  Preamp      Comparator  Gain        T        1/(2T)
=========  ==============  ==========  ==========  ==========  =======  ===============
tt         0.045 mV rms    0.032 mV    0.031 mV    13.1        1.58 ns  316 MHz
ss_cold    0.062 mV rms    0.024 mV    0.057 mV    17.7        1.41 ns  354 MHz
ff_hot     0.060 mV rms    0.049 mV    0.034 mV    8.1         4.68 ns  107 MHz
=========  ==============  ==========  ==========  ==========  =======  ===============

The figures are those of ``signoff sim signoff/sevlume.toml decision_noise --corner tt`` (and
``ss_cold``, ``ff_hot``) on 2026-12-24, with the preamp, comparator and DAC extracted; row
decision_noise_mv holds them to 0.3 mV. The held operating point errs high: only the precharge
devices hold DP and DN up there, so the pair runs on less current than in a strobe (its gm 2 to
92 % lower on the schematic comparator) and the precharge devices add their noise. At most 0.062 mV is under a fortieth of the smallest LSB
(2.9 mV on 1 kOhm).

Sensor faults
-------------

The monitor (``ip/sevlume_monitor.spice``) watches the sensor continuously on the 5 V rail, with no
clock, from a 1.18 uA DAC leg (IBMON). It takes nothing from OUT's current and nothing from VF or the
op-amp's inputs: one PMOS gate on OUT and one on X, the op-amp's first-stage output.

OPEN
   A 1/100 replica of the output stage's PMOS M6 sits on X against an eighth of IBMON. In regulation it
   is in triode and holds its drain near VDD; when MCS drops out, X rises to VDD and the replica lets
   go. OPEN therefore means that the current is no longer regulated, whatever the cause: an open
   sensor, or any sensor whose drop would take VR to within a few mV of VS = VDD - I RFB, about
   (VDD - I RFB)/I. That is 2.5 kOhm for a part trimmed to 1.0 mA on a 5.0 V rail (2.0 kOhm at 4.5 V),
   and 12.5 kOhm for one trimmed to 0.33 mA. OPEN rose at a drop 4.0 to 7.5 mV under VS, with the
   current 0.4 to 1.5 % under its set value (monitor_open bench, the table below).
SHORT
   A PMOS pair compares VR with VREFS, IBMON through 265 kOhm of poly, 0.31 V at tt. SHORT is high
   while VR is below it. A healthy part never has VR below about 0.6 V once it is biased, and a 10 Ohm
   short leaves VR near 11 mV.

Both are shifted to 1.8 V logic by thick-oxide inverters on the 1.8 V rail and leave through the kit's
buffers. They may toggle during the rail ramp and the search, which is why the logic reads them only
once done is high. sevlume_cal samples each on every clock edge after done and sets sensor_open or
sensor_short after eight periods in a row (80 us), so a glitch shorter than that raises nothing. A flag
holds until reset or a start pulse; done and the code do not change. The current loop keeps running
under either fault, and after the sensor returns the trimmed drop comes back without a new search.

=========================================  ======================  =======================================
Event                                      Flag after              Run
=========================================  ======================  =======================================
sensor open or shorted from power-up       80 us after done        calib bench, 1 MOhm and 10 Ohm
sensor opens or shorts after release       103 us after the fault  calib bench, fault sequence
=========================================  ======================  =======================================

The times are the same at the three corners (run G below, rows flag_startup_us and
flag_after_release_us). To retrim after a fault, the platform pulses start once the sensor is back; the pulse also
clears the flag.

Figures
-------

Every figure below is the worst over the corners tt (27 C, 5.0 V, 1.8 V), ss_cold (-40 C, 4.5 V,
1.62 V, resistors and capacitors high) and ff_hot (125 C, 5.5 V, 1.98 V, resistors and capacitors low)
and over the sensors named, unless the row names one corner. The source says which view simulated
the row's block: in every bench every block is its extracted layout (Magic's capacitance
extraction with parallel fingers merged), with estimated wire loads between blocks, and the kit's
buffers are their SPICE netlists. Run G is one ``.ci/run`` in a clean clone of commit "Decision bench
feeds IREF with a PMOS mirror's compliance, as the calib bench does; review rows R28 and R37" on
2026-12-24.
Every row was met except the two device-voltage rows at ff_hot, which are open (the README).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Where
     - Source
     - Trim state
     - Run
   * - Current noise at 10 kHz (quiet_bias)
     - at most 4.5 pA/rtHz
     - 4.25 pA/rtHz
     - ff_hot, 1 kOhm
     - every block extracted
     - nominal code, switch open, sensor noise excluded
     - G
   * - Current noise at 10 kHz, typical (stretch)
     - at most 3.5 pA/rtHz
     - 3.33 pA/rtHz
     - tt, 1 kOhm
     - every block extracted
     - as above
     - G
   * - Calibrated drop error, 1, 2 and 3 kOhm
     - at most 20 mV
     - 2.99 mV
     - ss_cold, 2 kOhm
     - whole circuit on transistors, every block extracted, logic in d_cosim
     - calibrated, 100 us after release
     - G
   * - Untrimmed drop error at code 0x80 (stretch)
     - none
     - -325.7 to +1029.7 mV
     - 1 to 3 kOhm
     - as above
     - untrimmed, mid-code
     - G
   * - Decision offset, sigma of 30 samples
     - at most 2.5 mV
     - 1.13 mV
     - ff_hot
     - extracted preamp and comparator
     - untrimmed
     - G
   * - Phase margin, 0.33 and 1.0 mA
     - at least 50 deg
     - 61.3 deg
     - ff_hot, 1 kOhm
     - every block extracted
     - nominal code, switch open
     - G
   * - Phase margin with the switch closed, as during calibration (our row)
     - at least 50 deg
     - 56.7 deg
     - ff_hot, 1 kOhm
     - every block extracted
     - nominal code, switch and bias bypasses closed
     - G
   * - Headroom, current change as VSD goes from 1.2 to 0.4 V
     - at most 1 %
     - 0.00034 %
     - ff_hot
     - every block extracted
     - nominal code for 1.0 mA
     - G
   * - Clean release, current change 100 us after the switch opens
     - at most 0.5 %
     - 0.015 %
     - ff_hot, 3 kOhm
     - every block extracted
     - nominal code
     - G
   * - Start-up, sensor current within 1 % after both rails are up
     - at most 50 us
     - 10.7 us
     - ss_cold, 2 kOhm, ideal 10 uA IREF before the rails, 10 us ramp
     - every block extracted
     - reset state
     - G
   * - Power less the sensor current's share of the 5 V rail
     - at most 6 mW
     - 5.51 mW
     - tt
     - every block extracted
     - 1.0 mA, comparator clocked
     - G
   * - Highest drop while the rails ramp, 3 kOhm
     - at most 2.2 V
     - 2.03 V
     - ff_hot
     - whole circuit, every block extracted
     - reset, then first trial
     - G
   * - Calibrated drop error, 1.8 V rail and reset 200 us late, 3 kOhm (our row)
     - at most 20 mV
     - 2.89 mV
     - ff_hot
     - whole circuit, every block extracted
     - calibrated, 100 us after release
     - G
   * - Calibrated drop error with mismatch, 10 samples a corner, 1 and 3 kOhm
     - at most 20 mV, every sample
     - 4.60 mV
     - ff_hot, 3 kOhm, sample 5
     - whole circuit, every block extracted
     - calibrated, 100 us after release
     - G
   * - Calibrated drop error beside the major code transitions
     - at most 20 mV
     - 4.62 mV
     - ss_cold, 2045 Ohm
     - whole circuit, every block extracted
     - calibrated
     - G
   * - VF tracking time constant after release
     - at most 10 s
     - 0.83 s
     - ff_hot, 1 kOhm
     - every block extracted
     - released
     - G
   * - Drop change after a 0.1 V step of the 5 V rail
     - at most 20 mV
     - 0.986 mV
     - ff_hot, 3 kOhm
     - every block extracted
     - calibrated code, released
     - G
   * - DAC full-scale gain error
     - within 2.5 %
     - -0.066 %
     - ff_hot
     - extracted DAC
     - every code
     - G
   * - Phase margin of the DAC's reference loop, code 128 (our row)
     - at least 55 deg
     - 80.6 deg
     - ff_hot
     - extracted DAC
     - code 128
     - G
   * - Model against transistors, calibrated sensor current, 1 and 3 kOhm (model_agreement)
     - at most 2 %
     - 0.29 % (one code apart)
     - ff_hot, 1 kOhm
     - model, with parameters from the block benches, against the whole circuit on transistors
     - calibrated
     - G
   * - Worst DNL of the DAC law the model takes (our row)
     - at most 0.5 LSB
     - 0.0095 LSB
     - ff_hot
     - extracted DAC
     - every code
     - G
   * - Logic bench failures, 1,062 checked results (logic_bench)
     - 0
     - 0
     - no corner
     - RTL and model in Icarus
     - every code, both halves, start and reset cases
     - G
   * - Unknown outputs after reset (logic_reset)
     - 0
     - 0
     - no corner
     - RTL and model in Icarus
     - from reset on
     - G
   * - Routed logic, DRC and routing violations
     - 0
     - 0
     - slow and fast Liberty
     - stock OpenROAD flow, sky130hd
     -
     - G
   * - Routed logic, worst setup slack, 5 % derate
     - at least 0 ns
     - 7995 ns
     - slow and fast Liberty
     - stock OpenROAD flow
     - 100 kHz clock
     - G
   * - Routed logic, worst hold slack, 5 % derate
     - at least 0 ns
     - 0.197 ns
     - slow and fast Liberty
     - stock OpenROAD flow
     - 100 kHz clock
     - G
   * - Highest preamp output, input swept 0 V to VDD, VCAL 1.0 V (our row)
     - at most 1.5 V
     - 1.455 V
     - ss_cold
     - extracted preamp, comparator and DAC
     - untrimmed
     - G
   * - Highest preamp output while the rails ramp, both rail orders (our row)
     - at most 1.5 V
     - 1.460 V
     - ss_cold
     - extracted preamp, comparator and DAC
     - reset
     - G
   * - Systematic decision offset, nominal sample (our row)
     - within 1 mV
     - -0.078 mV (+0.047 at ff_hot)
     - tt and ss_cold
     - extracted preamp and comparator
     - untrimmed
     - G
   * - Decision noise referred to VR, an estimate from .noise (our row)
     - at most 0.3 mV rms
     - 0.062 mV rms
     - ss_cold
     - extracted preamp, comparator and DAC
     - untrimmed, at balance
     - G
   * - SHORT threshold on VR (our row)
     - 0.15 to 0.5 V
     - 0.299 to 0.338 V
     - ff_hot to ss_cold
     - extracted monitor
     - no trim
     - G
   * - SHORT threshold, 30 samples a corner (our row)
     - 0.15 to 0.5 V
     - 0.284 to 0.350 V
     - ff_hot, sample 3 (low end)
     - extracted monitor
     - no trim
     - G
   * - Monitor supply current (our row)
     - at most 20 uA
     - 6.24 uA
     - ff_hot
     - extracted monitor
     - no trim
     - G
   * - Flags with a trimmed 1 or 3 kOhm sensor stepped to 0.7 and 1.25 times (our row)
     - 0
     - 0
     - every corner
     - every block extracted
     - calibrated
     - G
   * - Flags after calibrations at 1, 2 and 3 kOhm, and over the mismatch samples (our rows)
     - 0
     - 0
     - every corner and sample
     - whole circuit, every block extracted, logic in d_cosim
     - calibrated
     - G
   * - Flag after done, 1 MOhm and 10 Ohm from power-up (our row)
     - at most 200 us
     - 80 us
     - every corner
     - whole circuit, every block extracted, logic in d_cosim
     - search ended at code 0 or 255
     - G
   * - Flag after an open or short, 3 kOhm fault sequence (our row)
     - at most 200 us
     - 103 us
     - every corner
     - as above
     - calibrated, released
     - G
   * - Drop error 1 ms after the open ends, no retrim (our row)
     - at most 20 mV
     - 2.68 mV
     - ff_hot
     - as above
     - calibrated, released
     - G
   * - Worst MOS voltage over its rating, calibrations from the rail ramp (our row)
     - at most 0 V
     - 0.0638 V, unmet (-0.096 at tt, -0.226 at ss_cold)
     - ff_hot
     - as above
     - reset to released
     - G
   * - Worst MOS voltage over its rating, fault sequence (our row)
     - at most 0 V
     - 0.0638 V, unmet (-0.096 at tt, -0.260 at ss_cold)
     - ff_hot
     - as above
     - calibrated, released
     - G

The two device-voltage rows are unmet at ff_hot only, where the rails sit at the devices' ratings
(1.98 and 5.5 V): in run G, as in run E, the extracted comparator's latch went 64 mV past the rail at the first
strobe for a few ns, and the CMPOUT buffer 59 mV. They are open, with four attempts in the design
notes.

Each drawn block passed the kit's KLayout DRC deck and Magic's full rules with no error and matched
in LVS (run G). In run H (the README) NPC also enclosed every contact on poly by 0.1 um, the
kit's rule licon.15, which that deck does not run (``make layout-rules``). The core measures 452 by
952 um and the layout notes give the others.

Macro
-----

The IP is delivered as one macro, ``sevlume_top``, of 911.75 by 1405.08 um (1.28 mm2), with its LEF
abstract. All 20 pins are met3 on the bottom edge, in its left 150 um; VDD, VDD18 and VSS are separate
pins, and the rest of the macro is obstruction. The calibration logic sevlume_cal is not in the
macro: it stays RTL for the platform's digital flow, which places and routes it with the rest of
the platform's logic (our own flow script closes it on its own, the table above).

===================================  ==========  ==============================================
Pin                                  Width       Note
===================================  ==========  ==============================================
VDD, VSS                             8 um        5 V rail and ground
OUT                                  6 um        bias current into the sensor
VDD18                                2 um        1.8 V rail
IREF, VCAL                           1.5 um      10 uA reference in, 1.0 V target
CODE0..7, HALF, RSTSW, CMPCLK        0.4 um      from sevlume_cal, into the kit's buffers
CMPOUT, OPEN, SHORT                  0.4 um      to sevlume_cal, from the kit's buffers
===================================  ==========  ==============================================

The macro passed the kit's KLayout DRC deck and Magic's rules, matched in LVS (297 devices
and 20 ports) and passed the LEF check, and a 2 kOhm sensor calibrated on the macro's own extraction
(its fingers merged) ended 2.91 mV from 1.0 V at tt (run G, the README). In run H it also met
licon.15, with no miss over its 67,959 contacts on poly. Each block is signed off alone as well; the
layout notes give the floorplans and figures.

.. image:: sevlume_top_layout.png

Calibration over the sensor range
---------------------------------

The model calibrates far more parts than the transistors can in CI. ``make model-sweep`` ran it on
2026-12-23 for every sensor from 1 to 3 kOhm in 5 Ohm steps, over 30 draws of the DAC leg steps and
the decision offset taken from sampled block runs at each corner, 12,030 calibrations a corner. No
run failed and no drop error passed 20 mV.

=========  ============================  ====================  ======================
Corner     Worst abs(VR - 1 V)           Where                 Worst DNL of the draws
=========  ============================  ====================  ======================
tt         7.10 mV                       draw 10, 2725 Ohm     0.40 LSB
ss_cold    7.22 mV                       draw 10, 2910 Ohm     0.47 LSB
ff_hot     7.70 mV                       draw 10, 2985 Ohm     0.33 LSB
=========  ============================  ====================  ======================

.. image:: model_sweep.png

Curves
------

.. image:: noise_spectrum.png

.. image:: current_code_tt.png

.. image:: phase_margin.png

.. image:: sevlume_core_layout.png

.. image:: sevlume_cal_routed.png

``make plots`` makes the first three from ``signoff sim`` runs with every block extracted, ``make layout-png``
and ``make flow-png`` render the drawn core and the routed logic, and each title names its run. Below
10 kHz the noise rises with the input pair's flicker noise: at ff_hot it reaches 4.5 pA/rtHz near
6.3 kHz, and at tt near 2 kHz (the noise_spectrum run named in the plot's title).

Integration notes
-----------------

Rail order and reset
   Hold rst_n low until both rails are good and IREF flows, and keep IREF steady until done rises.
   The 1.8 V rail and reset may come up after the 5 V rail: with them 200 us late a 3 kOhm part
   ends 1.42 to 2.89 mV from its target at the three corners (row calibrated_drop_1v8_late in the
   table above, run G). A search that runs before the 5 V rail is up ends on a wrong code (in the
   calib bench, with the 5 V rail 200 us late, a 3 kOhm part ended at code 224 and a drop of 2.7 V).
   An IREF that starts or drops out during the search can also end it on a wrong code with no flag,
   and leave the sensor drop swinging for some time after the release. A start pulse once both
   rails are up and IREF is steady runs the search again and finds the right code.

IREF and VCAL
   The platform provides IREF (10 uA) and VCAL (1.0 V). The trimmed current is set by VCAL and the
   sensor, so IREF's accuracy only moves the code. An IREF more than about 4.8 % low leaves a 1 kOhm
   sensor out of range, and one more than 11 % high a 3 kOhm sensor.

Sensor out of range
   A code of 0 or 255 at done means that the sensor lies outside the range the DAC can trim (above
   about 3.3 kOhm or below about 0.95 kOhm). Neither flag rises for such a sensor unless it also takes
   the loop into dropout or VR below the short threshold: a 5 kOhm sensor from power-up ends at code
   0 with VR at 1.51 V and no flag (design review, G1). The platform reads the code.

Faults during the search and intermittent faults
   The logic reads the monitor only after done, since trial codes may take a healthy part into
   dropout. A fault that comes and goes during the search can therefore end it on a wrong code with
   no flag (design review, G2), and an open that lasts less than eight periods at a time never sets
   sensor_open (G11). A platform that sees a flag, or doubts a trim, pulses start.

Sensor noise
   The noise figures exclude the sensor's own noise: the benches make the bench sensor noiseless and
   divide the noise at OUT by ``|Rs || 20 pF|``.

RFB self-heating
   RFB dissipates 2.5 mW at 1.0 mA, which ngspice does not heat. Over its 1,000 um2 of poly on about
   0.35 um of oxide (1.4 W/m/K), with no spreading, the rise is at most about 0.6 K, or +0.03 % of RFB
   at +0.05 %/K. The calibration runs at the final current, so it trims this out. What is left is the
   small change of heating between a trial and the final code, and the untrimmed current.

Start-up peak
   While the rails ramp and during the first trial, the drop on a 3 kOhm sensor reaches 2.03 V at
   every corner (run G), within the 2.2 V we hold it to. A sensor rated below that needs its own
   clamp.
