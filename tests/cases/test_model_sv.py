"""The real-number model in Icarus: DAC law, decision offset, gain and release step against hand figures"""
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))

import model_bench  # noqa: E402
import spice  # noqa: E402

UNIT = 75e-6 / 255


def calibrate(sensors, **parameters):
    folder = Path(tempfile.mkdtemp(prefix="model_test_"))
    try:
        return model_bench.run_model(parameters, sensors, folder, "test")
    finally:
        shutil.rmtree(folder)


def nominal_current(units, gain=10.0):
    return units * UNIT * gain


class Model(unittest.TestCase):

    def test_nominal_codes(self):
        results = calibrate([1000, 3000])

        # 1 kOhm sits on code 238 exactly, which the strict comparison clears only above 1.0 V
        self.assertEqual((results[1000.0]["code"], results[1000.0]["half"]), (238, 1))
        self.assertEqual((results[3000.0]["code"], results[3000.0]["half"]), (11, 1))
        self.assertAlmostEqual(results[3000.0]["i_out"] / nominal_current(113.5), 1, places=5)
        self.assertAlmostEqual(results[3000.0]["vr"], nominal_current(113.5) * 3000, places=5)

    def test_release_time(self):
        # reset ends at 12 us, RSTSW falls 47 periods after the first edge, as in the calib bench
        self.assertAlmostEqual(calibrate([3000])[3000.0]["release_us"], 475.0, places=3)

    def test_decision_offset_sign(self):
        # at 3 kOhm code 12 gives 1.0059 V and code 11 gives 0.9971 V
        high = calibrate([3000], DECISION_OFFSET_V=7e-3)[3000.0]
        low = calibrate([3000], DECISION_OFFSET_V=-7e-3)[3000.0]
        self.assertEqual(high["code"], 12)
        self.assertEqual(low["code"], 10)

    def test_gain(self):
        result = calibrate([1000], GAIN=10.1)[1000.0]
        self.assertEqual((result["code"], result["half"]), (234, 1))
        self.assertAlmostEqual(result["i_out"] / nominal_current(336.5, 10.1), 1, places=5)

    def test_release_step_lowers_current(self):
        # 1 mV more on VF is 0.4 uA less through RFB = 2.5 kOhm
        nominal = calibrate([3000])[3000.0]["i_out"]
        stepped = calibrate([3000], RELEASE_STEP_V=1e-3)[3000.0]["i_out"]
        self.assertAlmostEqual((nominal - stepped) * 1e6, 0.4, places=3)

    def test_opamp_offset_lowers_current(self):
        result = calibrate([3000], OFFSET_V=2.5e-3)[3000.0]
        self.assertEqual(result["code"], 11)
        self.assertAlmostEqual((nominal_current(113.5) - result["i_out"]) * 1e6, 1.0, places=3)

    def test_leg_from_parameters(self):
        # 1010 Ohm needs 234.6 units above the fixed leg: code 234, or 235 with bit 7 of 127 units
        self.assertEqual(calibrate([1010])[1010.0]["code"], 234)
        self.assertEqual(calibrate([1010], STEP7_A=127 * UNIT)[1010.0]["code"], 235)

    def test_open_sensor(self):
        # dropout: 5 V across RFB and the sensor, the search ends at code 0, OPEN flagged 80 us after done
        result = calibrate([1e6])[1e6]
        self.assertEqual((result["code"], result["open"], result["short"]), (0, 1, 0))
        self.assertAlmostEqual(result["vr"], 5.0 * 1e6 / (1e6 + 2500), places=6)

    def test_shorted_sensor(self):
        result = calibrate([10])[10.0]
        self.assertEqual((result["code"], result["open"], result["short"]), (255, 0, 1))
        self.assertAlmostEqual(result["vr"], nominal_current(357.5) * 10, places=7)

    def test_open_threshold(self):
        # trimmed 3 kOhm: VS = 5 - 0.3338 mA * 2.5 kOhm = 4.166 V and VR = 1.001 V leave MCS 3.164 V
        self.assertEqual(calibrate([3000], OPEN_VSD_V=3.20)[3000.0]["open"], 1)
        self.assertEqual(calibrate([3000], OPEN_VSD_V=3.13)[3000.0]["open"], 0)
        self.assertEqual(calibrate([3000], OPEN_VSD_V=3.13, VDD_V=5.05)[3000.0]["open"], 0)
        self.assertEqual(calibrate([3000], OPEN_VSD_V=3.13, VDD_V=4.95)[3000.0]["open"], 1)

    def test_short_threshold(self):
        self.assertEqual(calibrate([3000], SHORT_THRESHOLD_V=1.01)[3000.0]["short"], 1)
        self.assertEqual(calibrate([3000], SHORT_THRESHOLD_V=0.99)[3000.0]["short"], 0)

    def test_unknown_parameter(self):
        with self.assertRaises(spice.SimulationError):
            calibrate([3000], NO_SUCH_PARAMETER=1.0)

    def test_no_sensor(self):
        with self.assertRaises(spice.SimulationError):
            calibrate([])


if __name__ == "__main__":
    unittest.main()
