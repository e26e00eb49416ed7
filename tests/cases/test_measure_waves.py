"""Settling time of the startup bench, release drift, and the supply step's drop change"""

import unittest

from tests.cases.ngspice_deck import DeckTest, run

# samples are at most 50 ns apart, and the settling time is the last sample outside the band
SAMPLE_S = 50e-9


def wave(points):
    return {"vwave": "vwave out 0 pwl(" + " ".join(f"{time} {value}" for time, value in points) + ")"}


class SettleTime(DeckTest):
    def check(self, points, expected_us):
        result = run("settle_wave.sp", lines=wave(points))
        self.assertFigure(result, "settle_us", expected_us - SAMPLE_S * 1e6 / 2, SAMPLE_S * 1e6)

    def test_overshoot_from_above(self):
        # 1.05 at 20 us falls to 1.01 at 28 us, 18 us after the ramp
        self.check([(0, 0), ("10u", 0), ("20u", 1.05), ("30u", 1.0), ("150u", 1.0)], 18.0)

    def test_approach_from_below(self):
        self.check([(0, 0), ("10u", 0), ("20u", 0.95), ("30u", 1.0), ("150u", 1.0)], 18.0)

    def test_band_is_relative(self):
        # at 2 V the band is 20 mV wide, so 2.1 V at 20 us is back inside at 28 us, not 29 us
        self.check([(0, 0), ("10u", 0), ("20u", 2.1), ("30u", 2.0), ("150u", 2.0)], 18.0)

    def test_last_excursion_counts_both_orders(self):
        # a large excursion first and a small one later, on either side: the later one sets the time
        for first, second in ((1.05, 0.97), (0.95, 1.03)):
            with self.subTest(first=first, second=second):
                self.check([(0, 0), ("10u", 0), ("20u", first), ("30u", 1.0), ("40u", second),
                            ("50u", 1.0), ("150u", 1.0)], 36.667)

    def test_small_late_excursion_after_large_early_one(self):
        self.check([(0, 0), ("10u", 0), ("20u", 1.3), ("30u", 1.0), ("60u", 1.0), ("61u", 1.02),
                    ("62u", 1.0), ("150u", 1.0)], 51.5)

    def test_never_settles(self):
        self.assertRefused(run("settle_wave.sp", lines=wave([(0, 0), ("150u", 1.0)])), "settle_us")

    def test_no_final_value(self):
        self.assertRefused(run("settle_wave.sp", lines=wave([(0, 0), ("150u", 0)])), "settle_us")

    def test_wave_not_a_number(self):
        self.assertRefused(run("settle_wave.sp", {"garble": 1}), "settle_us")


class ReleaseDrift(DeckTest):
    def check(self, points, expected_pct, **params):
        result = run("drift_wave.sp", params, lines=wave(points))
        self.assertFigure(result, "drift_pct", expected_pct, 1e-4)

    def test_rise_after_release(self):
        self.check([(0, 1.0), ("60u", 1.0), ("160u", 1.01), ("170u", 1.01)], 1.0)

    def test_fall_after_release(self):
        self.check([(0, 1.0), ("60u", 1.0), ("160u", 0.995), ("170u", 0.995)], 0.5)

    def test_step_at_release_counts(self):
        # read before the switch opens, so the release step itself is in the drift
        self.check([(0, 1.0), ("60u", 1.0), ("60.05u", 1.02), ("170u", 1.02)], 2.0)

    def test_earlier_settling_and_later_change_left_out(self):
        self.check([(0, 0.9), ("59u", 0.9), ("59.5u", 1.0), ("161u", 1.0), ("165u", 1.1), ("170u", 1.1)], 0.0)

    def test_follows_the_release_time(self):
        self.check([(0, 1.0), ("80u", 1.0), ("180u", 1.01), ("190u", 1.01)], 1.0,
                   trelease="80u", tstop="190u")

    def test_run_too_short(self):
        self.assertRefused(run("drift_wave.sp", {"tstop": "150u"}), "drift_pct")

    def test_no_drop_before_release(self):
        for before in (0, -1.0):
            with self.subTest(before=before):
                points = [(0, before), ("60u", before), ("60.1u", 1.0), ("170u", 1.0)]
                self.assertRefused(run("drift_wave.sp", lines=wave(points)), "drift_pct")

    def test_wave_not_a_number(self):
        self.assertRefused(run("drift_wave.sp", {"garble": 1}), "drift_pct")


class SupplyStep(DeckTest):
    def check(self, points, expected_mv, **params):
        result = run("step_wave.sp", params, lines=wave(points))
        self.assertFigure(result, "vr_shift_mv", expected_mv, 1e-3)
        self.assertIn("vr_after", result.figures)

    def test_rise_and_fall(self):
        for after in (1.005, 0.995):
            with self.subTest(after=after):
                self.check([(0, 1.0), ("60u", 1.0), ("61u", after), ("160u", after)], 5.0)

    def test_spike_during_step_left_out(self):
        self.check([(0, 0.9), ("58u", 0.9), ("58.5u", 1.0), ("60u", 1.0), ("60.5u", 1.2),
                    ("62u", 1.002), ("160u", 1.002)], 2.0)

    def test_read_inside_a_longer_run(self):
        self.check([(0, 1.0), ("60u", 1.0), ("61u", 1.005), ("160u", 1.005), ("161u", 1.1), ("170u", 1.1)],
                   5.0, tstop="170u")

    def test_run_too_short(self):
        self.assertRefused(run("step_wave.sp", {"tstop": "150u"}), "vr_shift_mv")

    def test_wave_not_a_number(self):
        self.assertRefused(run("step_wave.sp", {"garble": 1}), "vr_shift_mv")


if __name__ == "__main__":
    unittest.main()
