"""Offset bisection of the offset bench, on an ideal comparator"""

import math
import unittest

from tests.cases.ngspice_deck import DeckTest, run

RESOLUTION_MV = 32 / 2 ** 10


def lag_residues(tlag):
    """Input left on a first-order lag at the two trial decisions, 12.9 and 25.9 us."""
    def decay(value, start, end):
        return value * math.exp(-(end - start) / tlag)
    high = decay(2.2, 2.025e-6, 12.9e-6)
    before_low = decay(2.2, 2.025e-6, 13.025e-6)
    after_low = -0.95 + (before_low + 0.95) * math.exp(-2e-6 / tlag)
    return high, decay(after_low, 15.025e-6, 25.9e-6)


def bisection(vos, first, second):
    """The bench's search, deciding on the first trial decision, and its count of differing pairs."""
    low, high, misses = -0.016, 0.016, 0
    for _ in range(10):
        trial = (low + high) / 2
        decision_a = trial + first > vos
        decision_b = trial + second > vos
        misses += decision_a != decision_b
        if decision_a:
            high = trial
        else:
            low = trial
    return 1000 * (low + high) / 2, misses


class OffsetBisection(DeckTest):
    def test_known_offset_both_signs(self):
        for vos_mv in (0.7, -1.3):
            with self.subTest(vos_mv=vos_mv):
                result = run("offset_ideal.sp", {"vos": f"{vos_mv}m"})
                self.assertFigure(result, "vos_mv", vos_mv, RESOLUTION_MV / 2)
                self.assertFigure(result, "resolution_mv", RESOLUTION_MV, 1e-6)
                self.assertFigure(result, "decisions", 40, 0)
                self.assertFigure(result, "misses", 0, 0)

    def test_slow_input_follows_the_first_decision_and_counts_misses(self):
        first, second = lag_residues(2e-6)
        found_mv, misses = bisection(0.7e-3, first, second)
        self.assertGreater(misses, 0)
        result = run("offset_ideal.sp", {"tlag": "2u"})
        self.assertFigure(result, "vos_mv", found_mv, 0.05)
        self.assertFigure(result, "misses", misses, 0)

    def test_offset_outside_the_bracket_both_sides(self):
        for vos in ("20m", "-20m", "40m", "-40m"):
            with self.subTest(vos=vos):
                self.assertRefused(run("offset_ideal.sp", {"vos": vos}), "vos_mv")

    def test_comparator_stuck_both_ways(self):
        for level in (1.8, 0):
            with self.subTest(level=level):
                lines = {"bcompare": f"bcompare cmpbuf 0 v = {level}"}
                self.assertRefused(run("offset_ideal.sp", lines=lines), "vos_mv")

    def test_logic_rail_missing(self):
        lines = {"vdd18": "* no logic rail"}
        self.assertRefused(run("offset_ideal.sp", lines=lines), "vos_mv")

    def test_decision_node_missing(self):
        lines = {"bcompare": "bcompare elsewhere 0 v = 1.8*u(v(lag) - v(inn))"}
        self.assertRefused(run("offset_ideal.sp", lines=lines), "vos_mv")


if __name__ == "__main__":
    unittest.main()
