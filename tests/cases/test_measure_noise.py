"""Noise figure of the noise bench: .noise output over |Rs || 20 pF| at 10 kHz"""

import math
import unittest

from tests.cases.ngspice_deck import DeckTest, run

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def expected_in_pa(rsens, rnoise, divide_by=None):
    """Current noise of rnoise, seen as voltage on rsens || 20 pF || rnoise, over |rsens || 20 pF|."""
    omega = 2 * math.pi * 10e3
    sensor = 1 / (1 / rsens + 1j * omega * 20e-12)
    loaded = 1 / (1 / sensor + 1 / rnoise)
    current = math.sqrt(4 * BOLTZMANN * KELVIN / rnoise)
    return current * abs(loaded) / (divide_by or abs(sensor)) * 1e12


class NoiseFigure(DeckTest):
    def test_resistor_noise_at_one_kilohm(self):
        result = run("noise_known.sp", {"rsens": 1000, "rnoise": "1meg"})
        self.assertFigure(result, "in_pa", expected_in_pa(1000, 1e6), 0.002 * expected_in_pa(1000, 1e6))
        self.assertFigure(result, "i_ma", 1.0, 1e-6)

    def test_sensor_capacitance_counts(self):
        # At 1 MOhm the 20 pF takes |Zs| to 0.62 MOhm at 10 kHz, so dividing by Rs alone would show.
        expected = expected_in_pa(1e6, 10e6)
        result = run("noise_known.sp", {"rsens": "1meg", "rnoise": "10meg"})
        self.assertFigure(result, "in_pa", expected, 0.002 * expected)
        self.assertGreater(abs(expected / expected_in_pa(1e6, 10e6, divide_by=1e6) - 1), 0.3)

    def test_bias_within_one_percent_both_sides(self):
        for vset in (1.008, 0.992):
            with self.subTest(vset=vset):
                result = run("noise_known.sp", {"vset": vset})
                self.assertFigure(result, "i_error_pct", 0.8, 1e-4)
                self.assertIn("in_pa", result.figures)

    def test_bias_off_by_two_percent_both_sides(self):
        for vset in (1.02, 0.98):
            with self.subTest(vset=vset):
                result = run("noise_known.sp", {"vset": vset})
                self.assertFigure(result, "i_error_pct", 2.0, 1e-4)
                self.assertRefused(result, "in_pa")

    def test_sweep_not_at_ten_kilohertz(self):
        self.assertRefused(run("noise_known.sp", {"fstart": 1e3}), "in_pa")

    def test_bias_error_not_a_number(self):
        self.assertRefused(run("noise_known.sp", {"garble": 1}), "in_pa")

    def test_noise_plot_missing(self):
        self.assertRefused(run("noise_known.sp", {"garble": 2}), "in_pa")


if __name__ == "__main__":
    unittest.main()
