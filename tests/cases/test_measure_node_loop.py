"""Loop gain of the dac_loop bench: T = -Z_ab Z_ba / (Z_aa Z_bb) from two current injections"""

import cmath
import math
import unittest

from tests.cases.ngspice_deck import DeckTest, run

TWO_PI = 2 * math.pi


def loop_gain(frequency, a0=1e4, f1=10, f2=1e6, cc=0, rz=1, cz=0):
    """The deck's loop gain from its admittances, T = -y_ab y_ba / (y_aa y_bb)"""
    s = 1j * TWO_PI * frequency
    ra = rb = 1e3
    ca = 1 / (TWO_PI * f1 * ra)
    cb = 1 / (TWO_PI * f2 * rb)
    y_aa = 1 / ra + s * ca + s * cc + (1 / (rz + 1 / (s * cz)) if cz else 0)
    y_bb = 1 / rb + s * cb + s * cc
    y_ab = a0 / ra - s * cc
    y_ba = -1e-3 - s * cc
    return -y_ab * y_ba / (y_aa * y_bb)


def first_falling_crossing(**loop):
    """Unity-gain frequency and phase margin at the first fall of |T| through 1, on a fine log grid"""
    frequencies = [1e-3 * 10 ** (k / 20000) for k in range(12 * 20000 + 1)]
    phase = 0.0
    previous = loop_gain(frequencies[0], **loop)
    for low, high in zip(frequencies, frequencies[1:]):
        gain = loop_gain(high, **loop)
        # continuous phase, as cph gives it
        step = cmath.phase(gain / previous)
        if abs(loop_gain(low, **loop)) >= 1 > abs(gain):
            return low, 180 + math.degrees(phase)
        phase += step
        previous = gain
    raise ValueError("no crossing")


class NodeLoop(DeckTest):
    def check(self, **loop):
        f_unity, pm_deg = first_falling_crossing(**loop)
        result = run("node_loop_two_pole.sp", loop)
        self.assertFigure(result, "pm_deg", pm_deg, 0.3)
        self.assertFigure(result, "f_unity", f_unity, 0.01 * f_unity)
        self.assertFigure(result, "dc_gain_db", 20 * math.log10(abs(loop_gain(1e-3, **loop))), 0.05)
        return result

    def test_two_poles_near_fifty_degrees(self):
        self.check(f2=1.2e5)

    def test_two_poles_near_seventy_degrees(self):
        self.check(f2=3e5)

    def test_lower_gain_moves_the_crossing(self):
        self.check(a0=300, f2=3e5)

    def test_coupling_both_ways(self):
        # 300 pF between the nodes, about half of node b's own, as a follower's gate couples
        self.check(f2=3e5, cc=300e-12)

    def test_nulling_zero(self):
        # cz sets the dominant pole; with rz its zero near the second pole takes the margin
        # from 56 deg to 89 deg
        self.check(f1=1e3, f2=1.2e5, cz=15.9e-6, rz=1e-4)
        result = self.check(f1=1e3, f2=1.2e5, cz=15.9e-6, rz=0.083)
        self.assertGreater(result.figures["pm_deg"], 85)

    def test_no_crossing(self):
        self.assertRefused(run("node_loop_two_pole.sp", {"a0": 0.5}), "pm_deg")

    def test_sweep_starts_above_the_dominant_pole(self):
        self.assertRefused(run("node_loop_two_pole.sp", {"f1": 1e-3}), "dc_gain_db")

    def test_missing_node(self):
        self.assertRefused(run("node_loop_two_pole.sp", {"garble": 1}), "pm_deg")

    def test_response_not_a_number(self):
        for garble in (2, 3):
            with self.subTest(garble=garble):
                self.assertRefused(run("node_loop_two_pole.sp", {"garble": garble}), "pm_deg")


if __name__ == "__main__":
    unittest.main()
