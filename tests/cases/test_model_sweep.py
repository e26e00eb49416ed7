"""Measurements of the model sweep: parameters read back, leg draws, worst drop and failures"""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))

import model_measure as measure  # noqa: E402
import sweep  # noqa: E402

CASES = Path(__file__).resolve().parent


class ReadParameters(unittest.TestCase):

    def test_bench_file(self):
        parameters = sweep.read_parameters((CASES / "model_params_ss_cold_3000.svh").read_text())
        self.assertAlmostEqual(parameters["STEP7_A"], 3.764181410e-05, places=15)
        self.assertAlmostEqual(parameters["RELEASE_STEP_V"], -5.797001329e-05, places=15)
        self.assertAlmostEqual(parameters["RREF_OHM"], 27605.33, places=1)
        self.assertEqual(len(parameters), 16)

    def test_missing_parameter(self):
        text = "\n".join(line for line in (CASES / "model_params_ss_cold_3000.svh").read_text().splitlines()
                         if ".GAIN(" not in line)
        with self.assertRaises(measure.MeasureError):
            sweep.read_parameters(text)

    def test_garbled_parameter(self):
        text = (CASES / "model_params_ss_cold_3000.svh").read_text().replace(".GAIN(1.", ".GAIN(1..")
        with self.assertRaises(measure.MeasureError):
            sweep.read_parameters(text)


class LawDraw(unittest.TestCase):

    def figures(self):
        figures = {"fixed_ua": 30.0, "half_ua": 0.147}
        figures.update({f"step{bit}_ua": 0.294 * 2 ** bit for bit in range(8)})
        return figures

    def test_units(self):
        draw = sweep.law_draw(self.figures())
        self.assertAlmostEqual(draw["FIXED_A"], 30e-6, places=15)
        self.assertAlmostEqual(draw["STEP7_A"], 0.294e-6 * 128, places=15)
        self.assertAlmostEqual(draw["HALF_A"], 0.147e-6, places=15)

    def test_missing_leg(self):
        figures = self.figures()
        del figures["step3_ua"]
        with self.assertRaises(measure.MeasureError):
            sweep.law_draw(figures)


class Drops(unittest.TestCase):

    def test_signed_error(self):
        errors = sweep.drop_errors({1000.0: {"vr": 1.0044}, 3000.0: {"vr": 0.9912}})
        self.assertAlmostEqual(errors[1000.0], 4.4, places=9)
        self.assertAlmostEqual(errors[3000.0], -8.8, places=9)

    def test_worst_in_both_orders(self):
        self.assertEqual(sweep.worst_drop({(1, 1000): 4.0, (2, 3000): -9.0}), (9.0, (2, 3000)))
        self.assertEqual(sweep.worst_drop({(1, 1000): -9.0, (2, 3000): 4.0}), (9.0, (1, 1000)))

    def test_no_calibration(self):
        with self.assertRaises(measure.MeasureError):
            sweep.worst_drop({})

    def test_failures(self):
        errors = {(1, 1000): 20.0, (1, 1005): -20.5, (2, 1000): 31.0, (3, 2000): 3.0}
        self.assertEqual(sweep.failures(errors), [(2, 1000), (1, 1005)])
        self.assertEqual(sweep.failures(errors, limit_mv=40), [])

    def test_missing_sample_log(self):
        figures, missing = sweep.sample_figures(CASES, "no_such_bench", "tt", 2, "run.log")
        self.assertEqual((figures, missing), ({}, [1, 2]))


if __name__ == "__main__":
    unittest.main()
