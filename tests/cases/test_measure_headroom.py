"""Headroom of the headroom bench: the largest current change for VSD from 1.2 to 0.4 V"""

import unittest

from tests.cases.ngspice_deck import DeckTest, run

# one sample of the 3.3 V/ms ramp is at most 3.3 mV of VSD
SAMPLE_TOLERANCE_PCT = 0.01


def source(expression):
    return {"bsource": f"bsource vs out i = 1m*(1 + {expression})"}


def triangle(height, centre, width=0.1):
    return f"{height}*max(0, 1 - abs(v(vs,out) - {centre})/{width})"


class Headroom(DeckTest):
    def check(self, expression, expected_pct, i_ma=1.0):
        result = run("headroom_ramp.sp", lines=source(expression))
        self.assertFigure(result, "delta_pct", expected_pct, SAMPLE_TOLERANCE_PCT)
        self.assertFigure(result, "i_ma", i_ma, 1e-5)
        return result

    def test_flat(self):
        self.check("0", 0.0)

    def test_droop_and_rise_to_the_window_end(self):
        for sign in (-1, 1):
            with self.subTest(sign=sign):
                self.check(f"{sign}*0.0125*max(1.2 - v(vs,out), 0)", 1.0)

    def test_largest_of_a_bump_and_a_dip_both_orders(self):
        for bump, dip in ((0.007, -0.003), (0.003, -0.007)):
            with self.subTest(bump=bump, dip=dip):
                self.check(triangle(bump, 0.8) + " + " + triangle(dip, 0.5), 0.7)

    def test_change_outside_the_window_left_out(self):
        self.check(triangle(0.05, 0.2) + " + " + triangle(0.05, 1.45), 0.0)

    def test_measured_from_the_current_at_one_point_two_volts(self):
        # 1.005 mA from 1.2 V down, and 1.0 mA above it: no change inside the window
        self.check("0.005*(v(vs,out) < 1.25)", 0.0, i_ma=1.005)

    def test_bias_off_by_two_percent_both_sides(self):
        for offset in (0.02, -0.02):
            with self.subTest(offset=offset):
                self.assertRefused(run("headroom_ramp.sp", lines=source(str(offset))), "delta_pct")

    def test_sweep_misses_one_point_two_volts(self):
        self.assertRefused(run("headroom_ramp.sp", {"vs": 1.0}), "delta_pct")

    def test_sweep_misses_zero_point_four_volts(self):
        # VSD only comes down to 0.7 V, so most of the window is never seen
        self.assertRefused(run("headroom_ramp.sp", {"vs": 4.0}), "delta_pct")

    def test_too_few_points(self):
        self.assertRefused(run("headroom_ramp.sp", {"tmax": "100u"}), "delta_pct")

    def test_current_not_a_number(self):
        self.assertRefused(run("headroom_ramp.sp", {"garble": 1}), "delta_pct")


if __name__ == "__main__":
    unittest.main()
