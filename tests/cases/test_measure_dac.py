"""DAC figures of the dac bench, from known operating points"""

import unittest

from tests.cases.ngspice_deck import DeckTest, run


class DacFigures(DeckTest):
    def test_ideal_law(self):
        result = run("dac_points.sp")
        self.assertEqual(result.returncode, 0, result)
        self.assertFigure(result, "idac_zero_ua", 30.0, 1e-4)
        self.assertFigure(result, "idac_full_ua", 105.0, 1e-4)
        self.assertFigure(result, "gain_error_pct", 0.0, 1e-5)
        self.assertFigure(result, "dnl_max_lsb", 0.0, 1e-5)
        self.assertFigure(result, "half_lsb", 0.5, 1e-5)
        self.assertFigure(result, "err_max_pct", 0.0, 1e-5)
        self.assertFigure(result, "vidac_zero_v", 4.25, 1e-6)
        self.assertFigure(result, "ibop_ua", 10.0, 1e-6)
        self.assertFigure(result, "ibpa_ua", 9.5, 1e-6)

    def test_gain_both_signs(self):
        for gain_pct in (1.0, -2.0):
            with self.subTest(gain_pct=gain_pct):
                result = run("dac_points.sp", {"gain": gain_pct / 100})
                self.assertFigure(result, "gain_error_pct", gain_pct, 1e-4)
                self.assertFigure(result, "err_code128_pct", gain_pct, 1e-4)
                self.assertFigure(result, "err_max_pct", abs(gain_pct), 1e-4)
                self.assertFigure(result, "dnl_max_lsb", 0.0, 1e-5)
                self.assertFigure(result, "half_lsb", 0.5, 1e-5)

    def test_worst_transition_both_orders(self):
        for first, last in ((0.3, 0.2), (0.2, -0.3)):
            with self.subTest(first=first, last=last):
                result = run("dac_points.sp", {"glitch_first": first, "glitch_last": last})
                self.assertFigure(result, "dnl_max_lsb", 0.3, 1e-5)

    def test_worst_code_error_both_ends_and_signs(self):
        for params, code0, code255 in (({"zero_scale": 1.03}, 3.0, 0.0), ({"full_scale": 0.96}, 0.0, -4.0)):
            with self.subTest(**params):
                result = run("dac_points.sp", params)
                self.assertFigure(result, "err_code0_pct", code0, 1e-4)
                self.assertFigure(result, "err_code255_pct", code255, 1e-4)
                self.assertFigure(result, "err_max_pct", max(abs(code0), abs(code255)), 1e-4)

    def test_drain_spread_and_compliance(self):
        result = run("dac_points.sp", {"compliance": -0.002})
        self.assertFigure(result, "vds_spread_mv", 300.0, 1e-4)
        self.assertFigure(result, "vds_min_v", 0.9, 1e-6)
        self.assertFigure(result, "compliance_pct", -0.2, 1e-5)

    def test_runs_missing(self):
        result = run("dac_points.sp", {"runs": 20})
        self.assertRefused(result, "gain_error_pct")
        self.assertNotEqual(result.returncode, 0)

    def test_current_not_a_number(self):
        result = run("dac_points.sp", {"garble": 1})
        self.assertRefused(result, "dnl_max_lsb")
        self.assertNotEqual(result.returncode, 0)

    def test_drain_missing(self):
        self.assertRefused(run("dac_points.sp", {"garble": 2}), "vds_spread_mv")


if __name__ == "__main__":
    unittest.main()
