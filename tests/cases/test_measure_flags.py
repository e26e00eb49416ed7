"""Sensor flag figures of the calib bench: flags at the end, time to a flag, drop after a fault"""

import unittest

from tests.cases.ngspice_deck import DeckTest, run

LOW = "pwl(0 0 1u 0)"


def flag(name, node, rise):
    return f"{name} {node} 0 pwl(0 0 {rise}u 0 {rise}.002u 1.8)" if rise else f"{name} {node} 0 {LOW}"


def flags(open_rise, short_rise):
    return {"vopen": flag("vopen", "sensor_open", open_rise), "vshort": flag("vshort", "sensor_short", short_rise)}


class FaultSequence(DeckTest):
    def test_known_sequence(self):
        result = run("flag_events.sp")
        self.assertFigure(result, "flag_open_us", 85.001, 1e-3)
        self.assertFigure(result, "flag_short_us", 95.001, 1e-3)
        self.assertFigure(result, "flag_after_release_us", 95.001, 1e-3)
        self.assertFigure(result, "recovery_open_mv", 12.0, 1e-3)
        self.assertFigure(result, "recovery_short_mv", 9.0, 1e-3)
        self.assertFigure(result, "fault_recovery_mv", 12.0, 1e-3)
        self.assertFigure(result, "fault_shift_mv", 13.0, 1e-3)
        self.assertFigure(result, "done_to_open_us", 120.0, 1e-2)

    def test_worst_of_both_orders(self):
        # the short's flag slower and its recovery worse
        lines = flags("640", "2110")
        lines["vout"] = ("vout out 0 pwl(0 0 500u 1.004 600u 1.004 601u 5 900u 5 901u 1.02 1500u 1.003 1950u 1.003"
                         " 1951u 0.01 2250u 0.01 2251u 0.98 3000u 0.975 3300u 0.975)")
        result = run("flag_events.sp", lines=lines)
        self.assertFigure(result, "flag_open_us", 40.001, 1e-3)
        self.assertFigure(result, "flag_after_release_us", 160.001, 1e-3)
        self.assertFigure(result, "fault_recovery_mv", 25.0, 1e-3)
        self.assertFigure(result, "fault_shift_mv", 29.0, 1e-3)

    def test_open_flag_before_the_open(self):
        self.assertRefused(run("flag_events.sp", lines=flags("590", "2045")), "flag_after_release_us")

    def test_short_flag_never_rises(self):
        self.assertRefused(run("flag_events.sp", lines=flags("685", None)), "flag_after_release_us")

    def test_open_too_soon_after_done(self):
        self.assertRefused(run("flag_events.sp", {"t_open": "560u"}), "flag_after_release_us")

    def test_stop_that_prints_past_the_last_point(self):
        # A stop of 3.262 ms prints as a time that parses one rounding step past the last point, so a
        # find at it fails; the same holds at 2.772 ms below.
        result = run("flag_events.sp", {"tstop": "3262u"})
        self.assertFigure(result, "flag_after_release_us", 95.001, 1e-3)
        self.assertFigure(result, "fault_recovery_mv", 12.0, 1e-3)

    def test_run_ends_before_the_last_check(self):
        self.assertRefused(run("flag_events.sp", {"tstop": "3200u"}), "fault_recovery_mv")

    def test_sensor_node_missing(self):
        self.assertRefused(run("flag_events.sp", lines={"vout": "* no sensor node"}), "fault_recovery_mv")


class FlagsAtEnd(DeckTest):
    def healthy(self, open_rise, short_rise):
        return run("flag_events.sp", {"sequence": 0, "rsens": 2000}, lines=flags(open_rise, short_rise))

    def test_no_flag(self):
        result = self.healthy(None, None)
        self.assertFigure(result, "flags_at_end", 0, 0)
        self.assertFigure(result, "sensor_open_end", 0, 0)
        self.assertFigure(result, "sensor_short_end", 0, 0)

    def test_each_flag_counts(self):
        for open_rise, short_rise, count in (("600", None, 1), (None, "600", 1), ("600", "700", 2)):
            with self.subTest(open_rise=open_rise, short_rise=short_rise):
                self.assertFigure(self.healthy(open_rise, short_rise), "flags_at_end", count, 0)

    def test_stop_that_prints_past_the_last_point(self):
        for open_rise, short_rise, count in ((None, None, 0), ("600", None, 1), ("600", "700", 2)):
            with self.subTest(open_rise=open_rise, short_rise=short_rise):
                result = run("flag_events.sp", {"sequence": 0, "rsens": 2000, "tstop": "2772u"},
                             lines=flags(open_rise, short_rise))
                self.assertFigure(result, "flags_at_end", count, 0)

    def test_no_done(self):
        lines = flags(None, None)
        lines["vdone"] = "vdone done 0 0"
        self.assertRefused(run("flag_events.sp", {"sequence": 0, "rsens": 2000}, lines=lines), "flags_at_end")

    def test_logic_rail_missing(self):
        lines = flags(None, None)
        lines["vdd18"] = "* no logic rail"
        self.assertRefused(run("flag_events.sp", {"sequence": 0, "rsens": 2000}, lines=lines), "flags_at_end")


class FaultAtStartup(DeckTest):
    def test_open_and_short_sensors(self):
        for rsens, lines, expected in ((1e6, flags("560", None), 80.0), (10, flags(None, "590"), 110.0)):
            with self.subTest(rsens=rsens):
                result = run("flag_events.sp", {"sequence": 0, "rsens": rsens}, lines=lines)
                self.assertFigure(result, "flag_startup_us", expected, 1e-3)
                self.assertNotIn("flags_at_end", result.figures)

    def test_wrong_flag(self):
        for rsens, lines in ((1e6, flags(None, "560")), (10, flags("560", None)), (1e6, flags("560", "700"))):
            with self.subTest(rsens=rsens):
                self.assertRefused(run("flag_events.sp", {"sequence": 0, "rsens": rsens}, lines=lines),
                                   "flag_startup_us")

    def test_flag_before_done(self):
        self.assertRefused(run("flag_events.sp", {"sequence": 0, "rsens": 1e6}, lines=flags("300", None)),
                           "flag_startup_us")

    def test_flag_never_rises(self):
        self.assertRefused(run("flag_events.sp", {"sequence": 0, "rsens": 1e6}, lines=flags(None, None)),
                           "flag_startup_us")


if __name__ == "__main__":
    unittest.main()
