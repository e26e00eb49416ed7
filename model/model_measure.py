"""Measurements of the model bench: block figures to model parameters, the DAC law, the agreement."""

import math
import re

UNIT_A = 75e-6 / 255
CODES = 256
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# legs and the dac bench's run that holds each, with the code it must have run at
# (run 0 is code 0 with every leg off, run 16 is code 0 with the half leg on)
LEG_RUNS = [
    ("STEP0_A", 1, 1),
    ("STEP1_A", 2, 2),
    ("STEP2_A", 4, 4),
    ("STEP3_A", 6, 8),
    ("STEP4_A", 8, 16),
    ("STEP5_A", 10, 32),
    ("STEP6_A", 12, 64),
    ("STEP7_A", 14, 128),
]


class MeasureError(Exception):
    """A block figure is missing or cannot be read"""


def read_figures(text):
    """Every 'name = number' line of an ngspice log, the last value of each name"""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures[match.group(1)] = value
    return figures


def need(figures, name, source):
    if name not in figures:
        raise MeasureError(f"{source}: no figure {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise MeasureError(f"{source}: {name} is {value}")
    return value


def dac_parameters(figures):
    """Fixed leg, eight binary steps and the half step, in A, from the dac bench's runs"""
    for _, run, code in LEG_RUNS:
        if need(figures, f"leg_run{run}_code", "dac") != code:
            raise MeasureError(f"dac: run {run} was not code {code}")
    if need(figures, "leg_run0_code", "dac") != 0 or need(figures, "leg_run16_half", "dac") != 1:
        raise MeasureError("dac: runs 0 and 16 are not code 0 without and with the half leg")

    zero = need(figures, "leg_run0_a", "dac")
    if zero <= 0:
        raise MeasureError(f"dac: code 0 current {zero} A is not a current out of RREF")
    parameters = {"FIXED_A": zero}
    for name, run, _ in LEG_RUNS:
        parameters[name] = need(figures, f"leg_run{run}_a", "dac") - zero
    parameters["HALF_A"] = need(figures, "leg_run16_a", "dac") - zero
    return parameters


def law_current(parameters, code, half=0):
    """IDAC of the model's law at a code"""
    current = parameters["FIXED_A"] + half * parameters["HALF_A"]
    for bit in range(8):
        if code >> bit & 1:
            current += parameters[f"STEP{bit}_A"]
    return current


def law_figures(parameters):
    """LSB, gain error, worst DNL over the 255 transitions and the half step of the model's law"""
    currents = [law_current(parameters, code) for code in range(CODES)]
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if lsb <= 0:
        raise MeasureError(f"DAC law has a full scale of {lsb * 255} A")
    dnl = [(currents[code + 1] - currents[code]) / lsb - 1 for code in range(CODES - 1)]
    worst = max(range(CODES - 1), key=lambda code: abs(dnl[code]))
    return {
        "law_lsb_ua": lsb * 1e6,
        "law_gain_error_pct": (lsb / UNIT_A - 1) * 100,
        "law_dnl_lsb": abs(dnl[worst]),
        "law_dnl_code": worst,
        "law_half_lsb": parameters["HALF_A"] / lsb,
    }


def core_parameters(points):
    """Gain RREF/RFB, RREF and the op-amp offset from core_gain runs

    Each point is the core_gain bench's figures at one reference current: i_ma, i_ref_ma (ten
    times the current into VREFDAC) and rref_ohm. The output current is fitted as
    I = GAIN IDAC - OFFSET_V GAIN / RREF over the points, so two or more are needed.
    """
    if len(points) < 2:
        raise MeasureError(f"core: {len(points)} core_gain point(s), two are needed for gain and offset")
    reference = [need(point, "i_ref_ma", "core_gain") / 10 * 1e-3 for point in points]
    output = [need(point, "i_ma", "core_gain") * 1e-3 for point in points]
    rref = [need(point, "rref_ohm", "core_gain") for point in points]
    if min(rref) <= 0:
        raise MeasureError(f"core: RREF read as {min(rref)} Ohm")

    count = len(points)
    mean_x = sum(reference) / count
    mean_y = sum(output) / count
    spread = sum((x - mean_x) ** 2 for x in reference)
    if spread <= (1e-3 * mean_x) ** 2 * count:
        raise MeasureError("core: the core_gain points share one reference current")
    gain = sum((x - mean_x) * (y - mean_y) for x, y in zip(reference, output)) / spread
    intercept = mean_y - gain * mean_x
    rref_mean = sum(rref) / count
    return {"GAIN": gain, "RREF_OHM": rref_mean, "OFFSET_V": -intercept * rref_mean / gain}


def decision_offset(figures):
    """Decision offset in V, positive when the comparator needs the sensor above VCAL"""
    return need(figures, "vos_mv", "offset") * 1e-3


def release_step(figures, gain, rref_ohm):
    """Rise of VF at release, in V, as the current change 100 us after the switch opens

    The release bench reads the sensor drop just before the switch opens and 100 us later.
    A fall of the current is a rise of VF by dI RFB, with RFB = RREF / GAIN.
    """
    before = need(figures, "release_vr_before", "release")
    after = need(figures, "release_vr_after", "release")
    rsens = need(figures, "release_rsens", "release")
    if before <= 0 or rsens <= 0:
        raise MeasureError(f"release: drop {before} V on {rsens} Ohm")
    return (before - after) / rsens * rref_ohm / gain


def noise_floor(figures):
    """Output current noise at 10 kHz, pA/rtHz"""
    value = need(figures, "in_pa", "noise")
    if value <= 0:
        raise MeasureError(f"noise: in_pa is {value}")
    return value


def supply(environment):
    """The corner's 5 V rail in V, from SIGNOFF_VDD"""
    text = environment.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("corner: SIGNOFF_VDD is unset")
    try:
        value = float(text)
    except ValueError as error:
        raise MeasureError(f"corner: SIGNOFF_VDD is {text!r}") from error
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"corner: SIGNOFF_VDD is {text!r}")
    return value


def short_threshold(figures):
    """VR in V below which the monitor raises SHORT, from the monitor bench"""
    value = need(figures, "short_threshold_v", "monitor")
    if value <= 0:
        raise MeasureError(f"monitor: short_threshold_v is {value}")
    return value


def open_vsd(figures, vdd):
    """VSD of MCS in V below which the monitor raises OPEN, from the monitor_open bench at one sensor"""
    value = need(figures, "open_vsd_v", "monitor_open")
    if not 0 < value < vdd:
        raise MeasureError(f"monitor_open: open_vsd_v is {value} against a {vdd} V rail")
    return value


def read_model_results(text):
    """Lines 'model rsens=R code=C half=H vr=V i_out=I' of the model bench, keyed by rsens"""
    results = {}
    for line in text.splitlines():
        if not line.startswith("model "):
            continue
        fields = {}
        for word in line.split()[1:]:
            name, _, value = word.partition("=")
            try:
                fields[name] = float(value)
            except ValueError as error:
                raise MeasureError(f"model: unreadable field {word!r}") from error
        for name in ("rsens", "code", "half", "vr", "i_out"):
            if name not in fields or not math.isfinite(fields[name]):
                raise MeasureError(f"model: line without {name}: {line}")
        results[fields["rsens"]] = fields
    return results


def agreement(model_current, transistor_current):
    """|I_model - I_transistor| / I_transistor, in %"""
    if not (math.isfinite(model_current) and math.isfinite(transistor_current)):
        raise MeasureError("agreement: a current is not a number")
    if transistor_current <= 0:
        raise MeasureError(f"agreement: transistor current {transistor_current} A")
    return abs(model_current - transistor_current) / transistor_current * 100


def worst_agreement(pairs):
    """Worst agreement over sensors: pairs of rsens and (model A, transistor A)"""
    if not pairs:
        raise MeasureError("agreement: no sensor ran")
    scores = {rsens: agreement(model, transistor) for rsens, (model, transistor) in pairs.items()}
    worst = max(scores, key=scores.get)
    return scores[worst], worst
