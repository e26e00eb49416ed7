"""Phase margin of the loop bench: T = H/(1 - H) from the follower response"""

import cmath
import math
import unittest

from tests.cases.ngspice_deck import DeckTest, run


def loop_gain(frequency, a0=1e4, f1=100, f2=1e6, ghp=0, fhp=100e6, ftop=1e15):
    s = 2j * math.pi * frequency
    main = a0 / ((1 + s / (2 * math.pi * f1)) * (1 + s / (2 * math.pi * f2)))
    high = ghp * (s / (2 * math.pi * fhp)) / ((1 + s / (2 * math.pi * fhp)) * (1 + s / (2 * math.pi * ftop)))
    return main + high


def first_falling_crossing(**loop):
    """Unity-gain frequency and phase margin at the first fall of |T| through 1, on a fine log grid."""
    frequencies = [1e3 * 10 ** (k / 20000) for k in range(6 * 20000 + 1)]
    for low, high in zip(frequencies, frequencies[1:]):
        if abs(loop_gain(low, **loop)) >= 1 > abs(loop_gain(high, **loop)):
            phase = math.degrees(cmath.phase(loop_gain(low, **loop)))
            if phase > 0:
                phase -= 360
            return low, 180 + phase
    raise ValueError("no crossing")


class PhaseMargin(DeckTest):
    def check(self, **loop):
        f_unity, pm_deg = first_falling_crossing(**loop)
        result = run("loop_two_pole.sp", loop)
        self.assertFigure(result, "pm_deg", pm_deg, 0.3)
        self.assertFigure(result, "f_unity", f_unity, 0.01 * f_unity)
        self.assertFigure(result, "t_10k_db", 20 * math.log10(abs(loop_gain(10e3, **loop))), 0.05)
        return result

    def test_two_poles_near_fifty_degrees(self):
        self.check(f2=1e6)

    def test_two_poles_near_seventy_degrees(self):
        self.check(f2=3e6)

    def test_lower_gain_moves_the_crossing(self):
        self.check(a0=2e3, f2=1e6)

    def test_first_crossing_taken_when_the_gain_rises_again(self):
        # the high-pass path lifts |T| above 0 dB again near 35 MHz, as VF reaching VS does in the core
        self.assertGreater(abs(loop_gain(1e9, ghp=3)), 1)
        self.check(ghp=3)

    def test_first_of_two_falling_crossings(self):
        # a band-pass path to 300 MHz: |T| rises above 0 dB near 40 MHz and falls again below 1 GHz
        self.assertLess(abs(loop_gain(1e9, ghp=3, ftop=300e6)), 1)
        self.assertGreater(abs(loop_gain(100e6, ghp=3, ftop=300e6)), 1)
        self.check(ghp=3, ftop=300e6)

    def test_no_crossing(self):
        self.assertRefused(run("loop_two_pole.sp", {"a0": 0.5}), "pm_deg")

    def test_missing_node(self):
        self.assertRefused(run("loop_two_pole.sp", {"garble": 1}), "pm_deg")

    def test_response_not_a_number(self):
        self.assertRefused(run("loop_two_pole.sp", {"garble": 2}), "pm_deg")

    def test_bias_off_or_not_a_number(self):
        for params in ({"bias_error": 2}, {"garble": 3}):
            with self.subTest(**params):
                self.assertRefused(run("loop_two_pole.sp", params), "pm_deg")


if __name__ == "__main__":
    unittest.main()
