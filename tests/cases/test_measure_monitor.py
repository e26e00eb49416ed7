"""Thresholds of the monitor bench, the dropout point of monitor_open, and monitor_quiet's flag count"""

import unittest

from tests.cases.ngspice_deck import DeckTest, run

# samples are at most 0.5 us apart on a 5 mV/us sweep
SWEEP_TOLERANCE_V = 0.003


def pwl(element, node, points):
    return {element: f"{element} {node} 0 pwl(" + " ".join(f"{t} {v}" for t, v in points) + ")"}


def ramp(sweep, flag):
    return {**pwl("vsweep", "sweep", sweep), **pwl("vflag", "flag", flag)}


# 1.0 V down to 0 from 20 to 220 us, back up by 420 us, as in the monitor bench
DOWN_UP = [(0, 1.0), ("20u", 1.0), ("220u", 0), ("420u", 1.0)]


def us(time):
    return f"{time:g}u"


def edge(time, rising=True, rail=1.8):
    low, high = (0, rail) if rising else (rail, 0)
    return [(0, low), (us(time), low), (us(time + 0.1), high), ("420u", high)]


class Thresholds(DeckTest):
    def check(self, sweep, flag, expected_v, **params):
        result = run("monitor_ramp.sp", params, lines=ramp(sweep, flag))
        for name in ("short_threshold_v", "open_threshold_v"):
            self.assertFigure(result, name, expected_v, SWEEP_TOLERANCE_V)

    def test_rise_on_the_falling_sweep(self):
        # 0.35 V at 150 us and 0.8 V at 60 us
        self.check(DOWN_UP, edge(150), 0.35)
        self.check(DOWN_UP, edge(60), 0.8)

    def test_rise_not_fall_both_orders(self):
        # the flag rises at 0.35 V going down and falls at 0.4 V coming up; and a flag that
        # rises at 0.4 V and falls again before a second rise at 0.2 V: the first rise counts
        flag = [(0, 0), ("150u", 0), ("150.1u", 1.8), ("300u", 1.8), ("300.1u", 0), ("420u", 0)]
        self.check(DOWN_UP, flag, 0.35)
        flag = [(0, 0), ("140u", 0), ("140.1u", 1.8), ("150u", 1.8), ("150.1u", 0),
                ("180u", 0), ("180.1u", 1.8), ("420u", 1.8)]
        self.check(DOWN_UP, flag, 0.4)

    def test_at_a_lower_logic_rail(self):
        flag = [(0, 0), ("150u", 0), ("150.1u", 1.62), ("420u", 1.62)]
        self.check(DOWN_UP, flag, 0.35, rail=1.62)

    def test_falling_edge_refused(self):
        # a flag that starts high and falls never rose from low
        result = run("monitor_ramp.sp", lines=ramp(DOWN_UP, edge(150, rising=False)))
        for name in ("short_threshold_v", "open_threshold_v"):
            self.assertRefused(result, name)

    def test_rise_on_a_rising_sweep_refused(self):
        sweep = [(0, 0), ("20u", 0), ("220u", 1.0), ("420u", 1.0)]
        result = run("monitor_ramp.sp", lines=ramp(sweep, edge(120)))
        for name in ("short_threshold_v", "open_threshold_v"):
            self.assertRefused(result, name)

    def test_never_crosses(self):
        flag = [(0, 0), ("150u", 0), ("150.1u", 0.8), ("420u", 0.8)]
        result = run("monitor_ramp.sp", lines=ramp(DOWN_UP, flag))
        for name in ("short_threshold_v", "open_threshold_v"):
            self.assertRefused(result, name)

    def test_missing_node(self):
        result = run("monitor_ramp.sp", {"missing": 1}, lines=ramp(DOWN_UP, edge(150)))
        for name in ("short_threshold_v", "open_threshold_v"):
            self.assertRefused(result, name)

    def test_logic_rail_off(self):
        result = run("monitor_ramp.sp", {"rail": 0}, lines=ramp(DOWN_UP, edge(150)))
        for name in ("short_threshold_v", "open_threshold_v"):
            self.assertRefused(result, name)


class Dropout(DeckTest):
    def check(self, current, flag_time, expected_vsd, expected_pct):
        lines = {**pwl("vcurrent", "current", current),
                 **pwl("vflag", "flag", [(0, 0), (us(flag_time), 0), (us(flag_time + 0.1), 1.8),
                                         ("1050u", 1.8)])}
        result = run("dropout_ramp.sp", lines=lines)
        # VSD falls 2 mV/us, so one 1 us sample is 2 mV
        self.assertFigure(result, "open_vsd_v", expected_vsd, 0.003)
        self.assertFigure(result, "open_current_change_pct", expected_pct, 0.2)

    def test_flag_at_the_current_fall(self):
        # VSD 1.5 V falls 2 mV/us from 50 us: 0.1 V at 750 us, where the current is 10 % down
        current = [(0, 1.0), ("650u", 1.0), ("750u", 0.9), ("1050u", 0.0)]
        self.check(current, 750, 0.1, -10.0)

    def test_rising_current_and_a_later_flag(self):
        # -0.1 V at 850 us, where the current is 5 % up
        current = [(0, 1.0), ("750u", 1.0), ("850u", 1.05), ("1050u", 1.05)]
        self.check(current, 850, -0.1, 5.0)

    def test_flag_before_the_healthy_point_refused(self):
        lines = pwl("vflag", "flag", [(0, 0), ("20u", 0), ("20.1u", 1.8), ("1050u", 1.8)])
        self.assertRefused(run("dropout_ramp.sp", lines=lines), "open_vsd_v")

    def test_never_crosses(self):
        lines = pwl("vflag", "flag", [(0, 0), ("1050u", 0)])
        self.assertRefused(run("dropout_ramp.sp", lines=lines), "open_vsd_v")

    def test_missing_node(self):
        self.assertRefused(run("dropout_ramp.sp", {"missing": 1}), "open_vsd_v")


class Flags(DeckTest):
    def check(self, open_points, short_points, expected, **params):
        lines = {**pwl("vopen", "open", open_points), **pwl("vshort", "short", short_points)}
        result = run("flags_wave.sp", params, lines=lines)
        self.assertFigure(result, "flags_high", expected, 0)

    QUIET = [(0, 0), ("300u", 0)]

    def glitch(self, time, width=1):
        return [(0, 0), (us(time), 0), (us(time + 0.01), 1.8), (us(time + width), 1.8),
                (us(time + width + 0.01), 0), ("300u", 0)]

    def test_quiet(self):
        self.check(self.QUIET, self.QUIET, 0)

    def test_one_flag_each_way(self):
        self.check(self.glitch(200), self.QUIET, 1)
        self.check(self.QUIET, self.glitch(200), 1)

    def test_both_flags(self):
        self.check(self.glitch(170), self.glitch(250, 30), 2)

    def test_flag_before_the_step_not_counted(self):
        self.check(self.glitch(100), self.glitch(60, 50), 0)

    def test_flag_rising_at_the_end(self):
        self.check(self.QUIET, [(0, 0), ("299u", 0), ("299.5u", 1.8), ("300u", 1.8)], 1)

    def test_stop_that_prints_past_the_last_point(self):
        # A find at 2.772 ms fails on such a run; a max up to it takes the wave to its end.
        quiet = [(0, 0), ("2772u", 0)]
        rising = [(0, 0), ("2771u", 0), ("2771.5u", 1.8), ("2772u", 1.8)]
        self.check(rising, quiet, 1, tstop="2772u")
        self.check(quiet, quiet, 0, tstop="2772u")

    def test_half_rail_is_not_high(self):
        self.check([(0, 0), ("200u", 0), ("201u", 0.8), ("300u", 0.8)], self.QUIET, 0)

    def test_run_ends_too_soon(self):
        lines = {**pwl("vopen", "open", [(0, 0), ("250u", 0)]),
                 **pwl("vshort", "short", [(0, 0), ("250u", 0)])}
        self.assertRefused(run("flags_wave.sp", {"tstop": "250u"}, lines=lines), "flags_high")

    def test_missing_node(self):
        self.assertRefused(run("flags_wave.sp", {"missing": 1}), "flags_high")


if __name__ == "__main__":
    unittest.main()
