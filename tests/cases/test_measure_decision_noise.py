"""Decision noise of the decision_noise bench: preamp over its sweep, comparator up to 1/(2T), over the gain"""

import math
import unittest

from tests.cases.ngspice_deck import DeckTest, run

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
START_HZ = 1.0


def preamp_mv(gain, rpre, cpre, stop_hz=10e9):
    """4kTR through a single RC pole from 1 Hz to the sweep's end, over the gain."""
    pole = 1 / (2 * math.pi * rpre * cpre)
    power = 4 * BOLTZMANN * KELVIN * rpre * pole * (math.atan(stop_hz / pole) - math.atan(START_HZ / pole))
    return math.sqrt(power) / gain * 1000


def comparator_mv(gain, rnoise, integration_s):
    """4kTR white from 1 Hz to 1/(2T), over the gain."""
    power = 4 * BOLTZMANN * KELVIN * rnoise * (1 / (2 * integration_s) - START_HZ)
    return math.sqrt(power) / gain * 1000


class KnownNoise(DeckTest):
    def check(self, params, gain, rpre, cpre, rnoise, integration_s):
        result = run("decision_noise_known.sp", params)
        preamp = preamp_mv(gain, rpre, cpre)
        comparator = comparator_mv(gain, rnoise, integration_s)
        total = math.hypot(preamp, comparator)
        self.assertFigure(result, "preamp_noise_mv", preamp, 0.002 * preamp)
        self.assertFigure(result, "comparator_noise_mv", comparator, 0.002 * comparator)
        self.assertFigure(result, "decision_noise_mv", total, 0.002 * total)
        self.assertFigure(result, "noise_bandwidth_hz", 1 / (2 * integration_s), 1e-3 / integration_s * 1e-3)
        self.assertFigure(result, "preamp_gain", gain, 1e-6 * gain)
        self.assertFigure(result, "integration_ns", integration_s * 1e9, 1e-3)
        return result

    def test_comparator_larger(self):
        # 250 MHz falls between two points of the sweep, so the last trapezoid is cut.
        result = self.check({}, 10, 10e3, 0.1e-12, 50e3, 2e-9)
        self.assertFigure(result, "clock_mid_v", 0.54, 1e-4)
        self.assertFigure(result, "precharge_mid_v", 1.55, 1e-4)
        self.assertFigure(result, "precharge_end_v", 1.35, 1e-4)

    def test_preamp_larger(self):
        # a longer integration, a smaller gain and capacitor: the preamp's part now leads
        params = {"gain": 4, "cpre": "0.01p", "rnoise": "5k", "t_x": "29n"}
        self.check(params, 4, 10e3, 0.01e-12, 5e3, 4e-9)

    def test_gate_response_counts(self):
        # Without the source's pole divided out the comparator's part would read over twice as high.
        result = self.check({"cgate": "300f"}, 10, 10e3, 0.1e-12, 50e3, 2e-9)
        self.assertIn("decision_noise_mv", result.figures)


class Refused(DeckTest):
    def refused(self, params=None, lines=None):
        self.assertRefused(run("decision_noise_known.sp", params, lines), "decision_noise_mv")

    def test_comparator_noise_plot_missing(self):
        self.refused({"garble": 1})

    def test_preamp_noise_plot_missing(self):
        self.refused({"garble": 2})

    def test_noise_not_a_number(self):
        self.refused({"garble": 3})

    def test_gain_not_a_number(self):
        self.refused({"garble": 4})

    def test_gain_not_positive(self):
        for gain in (-10, 0):
            with self.subTest(gain=gain):
                self.refused({"gain": gain})

    def test_latch_never_leaves_the_rail(self):
        self.refused(lines={"vx": "vx x 0 1.8"})

    def test_latch_before_precharge(self):
        self.refused({"t_x": "23n"})

    def test_comparator_sweep_short_of_the_bandwidth(self):
        self.refused({"fstop_comp": "100e6"})

    def test_preamp_sweep_before_its_noise_falls(self):
        # past 1/(2T), but the RC pole is at 159 MHz
        self.refused({"fstop_pre": "300e6"})

    def test_comparator_latched(self):
        self.refused({"xn_level": 1.8})

    def test_comparator_outside_the_integration(self):
        for level in (0.01, 1.78):
            with self.subTest(dp_level=level):
                self.refused({"dp_level": level})


if __name__ == "__main__":
    unittest.main()
