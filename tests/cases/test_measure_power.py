"""Power of the power bench: both rails from 20 to 60 us, less the sensor current's share"""

import unittest

from tests.cases.ngspice_deck import DeckTest, run


class Power(DeckTest):
    def test_known_loads(self):
        # 5 V x 1.5 mA + 1.8 V x 1 mA - 5 V x 1 mA
        result = run("power_rails.sp")
        self.assertFigure(result, "total_mw", 4.3, 1e-4)
        self.assertFigure(result, "i_ma", 1.0, 1e-6)

    def test_rails_not_swapped(self):
        # a load moved on one rail moves the total by that rail's voltage alone
        self.assertFigure(run("power_rails.sp", {"rload18": 900}), "total_mw", 6.1, 1e-4)
        self.assertFigure(run("power_rails.sp", {"rload5": "5k"}), "total_mw", 6.8, 1e-4)

    def test_sensor_share_follows_the_drop(self):
        # 0.5 mA into 3 kOhm: 5 V x 1 mA + 1.8 mW - 5 V x 1.5 V / 3 kOhm
        result = run("power_rails.sp", {"isensor": "0.5m", "rsens": 3000})
        self.assertFigure(result, "total_mw", 4.3, 1e-4)
        self.assertFigure(result, "i_ma", 0.5, 1e-6)

    def test_logic_rail_missing(self):
        lines = {"vdd18": "rdd18 vdd18 0 1"}
        self.assertRefused(run("power_rails.sp", lines=lines), "total_mw")

    def test_sensor_resistance_not_a_number(self):
        self.assertRefused(run("power_rails.sp", {"garble": 1}), "total_mw")


if __name__ == "__main__":
    unittest.main()
