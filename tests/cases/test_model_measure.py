"""Measurements of the model bench: leg steps, core gain, offsets, release step, agreement"""
import math
import os
import sys
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))

import model_bench  # noqa: E402
import model_measure as measure  # noqa: E402

UNIT = 75e-6 / 255
CASES = Path(__file__).resolve().parent


def dac_log(units=None, half_units=0.5, zero_units=102.0):
    """dac bench lines for an ideal law, or with some legs in other unit counts"""
    units = units or {}
    lines = [f"leg_run0_a = {zero_units * UNIT:.10e}", "leg_run0_code = 0"]
    for name, run, code in measure.LEG_RUNS:
        bit = int(name[4])
        leg = units.get(bit, 2 ** bit)
        lines += [f"leg_run{run}_a = {(zero_units + leg) * UNIT:.10e}", f"leg_run{run}_code = {code}"]
    lines += [f"leg_run16_a = {(zero_units + half_units) * UNIT:.10e}", "leg_run16_half = 1"]
    return "\n".join(lines)


class ReadFigures(unittest.TestCase):

    def test_ngspice_lines(self):
        figures = measure.read_figures((CASES / "model_release_log.txt").read_text())
        self.assertAlmostEqual(figures["release_vr_before"], 0.9999002)
        self.assertAlmostEqual(figures["release_vr_after"], 0.9999274)
        self.assertEqual(figures["release_rsens"], 1000.0)

    def test_last_value_wins(self):
        self.assertEqual(measure.read_figures("x = 1\nx = 2\n"), {"x": 2.0})

    def test_garbled_value_is_missing(self):
        figures = measure.read_figures("vos_mv = 0.3.2\n")
        with self.assertRaises(measure.MeasureError):
            measure.decision_offset(figures)


class DacParameters(unittest.TestCase):

    def test_ideal_law(self):
        parameters = measure.dac_parameters(measure.read_figures(dac_log()))
        self.assertAlmostEqual(parameters["FIXED_A"] / UNIT, 102, places=6)
        for bit in range(8):
            self.assertAlmostEqual(parameters[f"STEP{bit}_A"] / UNIT, 2 ** bit, places=6)
        self.assertAlmostEqual(parameters["HALF_A"] / UNIT, 0.5, places=6)

    def test_run_at_wrong_code(self):
        text = dac_log().replace("leg_run6_code = 8", "leg_run6_code = 7")
        with self.assertRaises(measure.MeasureError):
            measure.dac_parameters(measure.read_figures(text))

    def test_missing_leg(self):
        text = "\n".join(line for line in dac_log().splitlines() if not line.startswith("leg_run12_a"))
        with self.assertRaises(measure.MeasureError):
            measure.dac_parameters(measure.read_figures(text))

    def test_garbled_leg(self):
        text = dac_log().replace("leg_run14_a = ", "leg_run14_a = nan #")
        with self.assertRaises(measure.MeasureError):
            measure.dac_parameters(measure.read_figures(text))

    def test_nan_leg(self):
        text = dac_log() + "\nleg_run14_a = nan"
        with self.assertRaises(measure.MeasureError):
            measure.dac_parameters(measure.read_figures(text))


class LawFigures(unittest.TestCase):

    def law(self, units=None, half_units=0.5):
        return measure.law_figures(measure.dac_parameters(measure.read_figures(dac_log(units, half_units))))

    def test_ideal(self):
        figures = self.law()
        self.assertAlmostEqual(figures["law_lsb_ua"], UNIT * 1e6, places=9)
        self.assertAlmostEqual(figures["law_gain_error_pct"], 0, places=9)
        self.assertAlmostEqual(figures["law_dnl_lsb"], 0, places=7)
        self.assertAlmostEqual(figures["law_half_lsb"], 0.5, places=7)

    def test_leg_one_unit_short(self):
        # bit 6 of 63 units: code 64 gives the current of code 63, and 127 to 128 is two units
        figures = self.law({6: 63})
        self.assertAlmostEqual(figures["law_dnl_lsb"], 2 * 255 / 254 - 1, places=7)
        self.assertEqual(figures["law_dnl_code"], 127)
        self.assertAlmostEqual(figures["law_gain_error_pct"], (254 / 255 - 1) * 100, places=9)

    def test_worst_in_both_orders(self):
        # larger error late: bit 0 long by 0.3 and bit 7 short by 0.6 meet at 127
        late = self.law({0: 1.3, 7: 127.4})
        self.assertEqual(late["law_dnl_code"], 127)
        self.assertAlmostEqual(late["law_dnl_lsb"], 1 - 0.1 * 255 / 254.7, places=7)

        # larger error early: bit 0 long by 0.6, and bit 7 long by 0.9 leaves 0.3 at 127
        # Every odd code below 127 turns bit 0 off with the same error, so any of them may be named.
        early = self.law({0: 1.6, 7: 128.9})
        self.assertEqual(early["law_dnl_code"] % 2, 1)
        self.assertLess(early["law_dnl_code"], 127)
        self.assertAlmostEqual(early["law_dnl_lsb"], 1 - 0.4 * 255 / 256.5, places=7)

    def test_half_leg_of_one_unit(self):
        self.assertAlmostEqual(self.law(half_units=1.0)["law_half_lsb"], 1.0, places=7)

    def test_dead_law(self):
        text = dac_log({bit: 0 for bit in range(8)})
        with self.assertRaises(measure.MeasureError):
            measure.law_figures(measure.dac_parameters(measure.read_figures(text)))


class CoreParameters(unittest.TestCase):

    @staticmethod
    def point(idac, gain=10.05, offset_v=0.2e-3, rref=25e3):
        current = gain * idac - offset_v * gain / rref
        return {"i_ma": current * 1e3, "i_ref_ma": 10 * idac * 1e3, "rref_ohm": rref}

    def test_gain_and_offset(self):
        parameters = measure.core_parameters([self.point(100e-6), self.point(33.3e-6)])
        self.assertAlmostEqual(parameters["GAIN"], 10.05, places=9)
        self.assertAlmostEqual(parameters["OFFSET_V"], 0.2e-3, places=12)
        self.assertAlmostEqual(parameters["RREF_OHM"], 25e3, places=6)

    def test_offset_sign(self):
        parameters = measure.core_parameters([self.point(100e-6, offset_v=-0.5e-3),
                                              self.point(33.3e-6, offset_v=-0.5e-3)])
        self.assertAlmostEqual(parameters["OFFSET_V"], -0.5e-3, places=12)

    def test_one_point(self):
        with self.assertRaises(measure.MeasureError):
            measure.core_parameters([self.point(100e-6)])

    def test_one_current_twice(self):
        with self.assertRaises(measure.MeasureError):
            measure.core_parameters([self.point(100e-6), self.point(100e-6)])

    def test_missing_rref(self):
        point = self.point(33.3e-6)
        del point["rref_ohm"]
        with self.assertRaises(measure.MeasureError):
            measure.core_parameters([self.point(100e-6), point])


class BlockFigures(unittest.TestCase):

    def test_decision_offset(self):
        self.assertAlmostEqual(measure.decision_offset({"vos_mv": -1.25}), -1.25e-3, places=12)

    def test_decision_offset_missing(self):
        with self.assertRaises(measure.MeasureError):
            measure.decision_offset(measure.read_figures("offset search failed: broken 1, bracket 2\n"))

    def test_release_step_current_falls(self):
        figures = {"release_vr_before": 1.0, "release_vr_after": 0.999, "release_rsens": 1000.0}
        # 1 uA less through RFB = 2.5 kOhm is VF 2.5 mV higher
        self.assertAlmostEqual(measure.release_step(figures, 10.0, 25e3), 2.5e-3, places=12)

    def test_release_step_current_rises(self):
        figures = {"release_vr_before": 0.999, "release_vr_after": 1.0, "release_rsens": 3000.0}
        self.assertAlmostEqual(measure.release_step(figures, 10.0, 25e3), -2.5e-3 / 3, places=12)

    def test_release_step_from_log(self):
        figures = measure.read_figures((CASES / "model_release_log.txt").read_text())
        self.assertAlmostEqual(measure.release_step(figures, 10.0, 25e3), -0.068e-3, places=9)

    def test_release_step_missing(self):
        with self.assertRaises(measure.MeasureError):
            measure.release_step({"release_vr_before": 1.0, "release_rsens": 1000.0}, 10.0, 25e3)

    def test_noise_floor(self):
        self.assertEqual(measure.noise_floor({"in_pa": 3.33}), 3.33)
        for figures in ({}, {"in_pa": -3.33}, {"in_pa": math.nan}):
            with self.assertRaises(measure.MeasureError):
                measure.noise_floor(figures)


class MonitorFigures(unittest.TestCase):
    """The monitor's thresholds on stand-in logs, since the model bench reads them by name"""

    def test_short_threshold_from_log(self):
        figures = measure.read_figures((CASES / "model_monitor_log.txt").read_text())
        self.assertAlmostEqual(measure.short_threshold(figures), 0.3125, places=12)

    def test_open_vsd_from_log(self):
        figures = measure.read_figures((CASES / "model_monitor_open_log.txt").read_text())
        self.assertAlmostEqual(measure.open_vsd(figures, 5.0), 0.0625, places=12)

    def test_thresholds_not_swapped(self):
        # each reader takes its own name only
        for reader, text in ((measure.short_threshold, "open_vsd_v = 0.0625\n"),
                             (lambda figures: measure.open_vsd(figures, 5.0), "short_threshold_v = 0.3125\n")):
            with self.assertRaises(measure.MeasureError):
                reader(measure.read_figures(text))

    def test_missing_or_garbled(self):
        for text in ("", "short_threshold_v = 0.3.1\n", "short_threshold_v = nan\n", "short_threshold_v = 0\n",
                     "short_threshold_v = -0.3\n"):
            with self.assertRaises(measure.MeasureError):
                measure.short_threshold(measure.read_figures(text))
        for text in ("", "open_vsd_v = 6.2e-2e\n", "open_vsd_v = nan\n", "open_vsd_v = 0\n", "open_vsd_v = 5.5\n"):
            with self.assertRaises(measure.MeasureError):
                measure.open_vsd(measure.read_figures(text), 5.0)

    def test_supply(self):
        self.assertEqual(measure.supply({"SIGNOFF_VDD": "4.5"}), 4.5)
        for environment in ({}, {"SIGNOFF_VDD": ""}, {"SIGNOFF_VDD": "5 V"}, {"SIGNOFF_VDD": "nan"},
                            {"SIGNOFF_VDD": "-5"}):
            with self.assertRaises(measure.MeasureError):
                measure.supply(environment)


class SensorParameters(unittest.TestCase):
    """The model bench takes the OPEN threshold of the monitor_open run at its own sensor"""

    def figures(self):
        core = CoreParameters.point
        figures = {
            "dac": measure.read_figures(dac_log()),
            "core_gain_1000": core(100e-6), "core_gain_3000": core(33.3e-6),
            "offset": {"vos_mv": 0.2},
            "monitor": measure.read_figures((CASES / "model_monitor_log.txt").read_text()),
            "monitor_open_1000": {"open_vsd_v": 0.07},
            "monitor_open_3000": {"open_vsd_v": 0.05},
        }
        for rsens in (1000, 3000):
            figures[f"release_{rsens}"] = {"release_vr_before": 1.0, "release_vr_after": 1.0,
                                           "release_rsens": float(rsens)}
            figures[f"noise_{rsens}"] = {"in_pa": 3.3}
        return figures

    def test_each_sensor_its_own(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_VDD": "5.5"}):
            low = model_bench.sensor_parameters(self.figures(), 1000)
            high = model_bench.sensor_parameters(self.figures(), 3000)
        self.assertEqual((low["OPEN_VSD_V"], high["OPEN_VSD_V"]), (0.07, 0.05))
        self.assertEqual((low["SHORT_THRESHOLD_V"], low["VDD_V"]), (0.3125, 5.5))

    def test_missing_threshold_fails(self):
        figures = self.figures()
        figures["monitor"] = measure.read_figures("offset search failed\n")
        with mock.patch.dict(os.environ, {"SIGNOFF_VDD": "5.0"}):
            with self.assertRaises(measure.MeasureError):
                model_bench.sensor_parameters(figures, 1000)

    def test_missing_supply_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(measure.MeasureError):
                model_bench.sensor_parameters(self.figures(), 3000)

    def test_monitor_decks_in_the_jobs(self):
        decks = {job.name: (job.deck, job.params) for job in model_bench.agreement_jobs()}
        self.assertEqual(decks["monitor"], ("benches/monitor.sp", None))
        self.assertEqual(decks["monitor_open_3000"], ("benches/monitor_open.sp", {"rsens": 3000}))


class ModelResults(unittest.TestCase):

    def test_read(self):
        results = measure.read_model_results((CASES / "model_run_log.txt").read_text())
        self.assertEqual(sorted(results), [1000.0, 3000.0])
        self.assertEqual(results[3000.0]["code"], 11)
        self.assertEqual(results[3000.0]["half"], 1)
        self.assertAlmostEqual(results[1000.0]["i_out"], 1.001419520e-03, places=15)

    def test_missing_field(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_model_results("model rsens=1000 code=238 half=1 vr=1.0014\n")

    def test_garbled_field(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_model_results("model rsens=1000 code=2x8 half=1 vr=1.0014 i_out=1e-3\n")


class Agreement(unittest.TestCase):

    def test_known(self):
        self.assertAlmostEqual(measure.agreement(1.01e-3, 1.0e-3), 1.0, places=9)
        self.assertAlmostEqual(measure.agreement(0.99e-3, 1.0e-3), 1.0, places=9)
        self.assertAlmostEqual(measure.agreement(1.0e-3, 1.02e-3), 2 / 1.02, places=9)

    def test_worst_in_both_orders(self):
        worst, where = measure.worst_agreement({1000: (1.01e-3, 1.0e-3), 3000: (0.33e-3, 0.3333e-3)})
        self.assertEqual(where, 1000)
        self.assertAlmostEqual(worst, 1.0, places=9)
        worst, where = measure.worst_agreement({1000: (1.001e-3, 1.0e-3), 3000: (0.33e-3, 0.3333e-3)})
        self.assertEqual(where, 3000)
        self.assertAlmostEqual(worst, 0.0033 / 0.3333 * 100, places=9)

    def test_bad_inputs(self):
        for model, transistor in ((1e-3, 0.0), (1e-3, -1e-3), (math.nan, 1e-3), (1e-3, math.inf)):
            with self.assertRaises(measure.MeasureError):
                measure.agreement(model, transistor)
        with self.assertRaises(measure.MeasureError):
            measure.worst_agreement({})


if __name__ == "__main__":
    unittest.main()
