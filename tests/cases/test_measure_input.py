"""Decision path input bound: the highest of four outputs over a sweep from 0 V to the rail"""

import unittest

from tests.cases.ngspice_deck import DeckTest, run


class InputBound(DeckTest):
    def test_peak_at_the_start(self):
        self.assertFigure(run("input_waves.sp"), "input_max_v", 1.4, 1e-6)

    def test_peak_at_the_end(self):
        result = run("input_waves.sp", {"peak_a": 1.6, "peak_b": 1.1})
        self.assertFigure(result, "input_max_v", 1.6, 1e-6)

    def test_third_output_highest(self):
        result = run("input_waves.sp", lines={"bc": "bc c 0 v = 1.7"})
        self.assertFigure(result, "input_max_v", 1.7, 1e-6)

    def test_sweep_short_of_the_rail(self):
        self.assertRefused(run("input_waves.sp", {"stop": 4.5}), "input_max_v")

    def test_output_missing(self):
        lines = {"bd": "* none"}
        self.assertRefused(run("input_waves.sp", lines=lines), "input_max_v")

    def test_output_not_a_number(self):
        lines = {"bc": "bc c 0 v = sqrt(-1 - v(swept))"}
        self.assertRefused(run("input_waves.sp", lines=lines), "input_max_v")


if __name__ == "__main__":
    unittest.main()
