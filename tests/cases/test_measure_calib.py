"""Calibration figures of the calib bench, and the held state of the release bench"""

import unittest

from tests.cases.ngspice_deck import DeckTest, run

BASE_DROP = [(0, 0), ("20u", 1.6), ("40u", 1.05), ("89.5u", 1.05), ("90.5u", 1.3), ("95u", 1.3), ("110u", 2.0),
             ("130u", 1.0), ("350u", 1.0), ("380u", 1.012), ("420u", 1.012), ("450u", 1.2)]


def drop(points):
    return {"vout": "vout out 0 pwl(" + " ".join(f"{time} {value}" for time, value in points) + ")"}


class CalibrationFigures(DeckTest):
    def test_known_events(self):
        result = run("calib_events.sp")
        self.assertFigure(result, "vr_error_mv", 12.0, 1e-3)
        self.assertFigure(result, "vr_untrimmed_mv", 50.0, 1e-3)
        self.assertFigure(result, "vf_minus_vrefdac_mv", 3.0, 1e-3)
        self.assertFigure(result, "code", 68, 0)
        self.assertFigure(result, "half_on", 1, 0)
        self.assertFigure(result, "i_ma", 0.506, 1e-5)
        self.assertFigure(result, "t_release_us", 300.001, 1e-3)
        self.assertFigure(result, "strobe_after_reset_us", 78.0, 1e-3)
        self.assertFigure(result, "startup_peak_v", 1.6, 1e-4)

    def test_errors_below_target_and_filter_below(self):
        points = [(0, 0), ("20u", 1.6), ("40u", 0.95), ("95u", 0.95), ("130u", 1.0), ("350u", 1.0),
                  ("380u", 0.988), ("420u", 0.988), ("450u", 1.2)]
        lines = drop(points)
        lines["vvf"] = "vvf vf 0 pwl(0 1.5 290u 1.5 300u 1.497 500u 1.497)"
        result = run("calib_events.sp", lines=lines)
        self.assertFigure(result, "vr_error_mv", 12.0, 1e-3)
        self.assertFigure(result, "vr_untrimmed_mv", -50.0, 1e-3)
        self.assertFigure(result, "vf_minus_vrefdac_mv", -3.0, 1e-3)

    def test_startup_peak_both_orders(self):
        for first, second in ((1.6, 1.4), (1.4, 1.6)):
            with self.subTest(first=first, second=second):
                points = [(0, 0), ("20u", first), ("40u", 1.05), ("60u", second), ("80u", 1.05)] + BASE_DROP[3:]
                self.assertFigure(run("calib_events.sp", lines=drop(points)), "startup_peak_v", 1.6, 1e-4)

    def test_startup_window_ends_a_period_after_the_first_strobe(self):
        # the 2 V at 110 us falls inside the window only when the period is 20 us
        self.assertFigure(run("calib_events.sp", {"tclk": "20u"}), "startup_peak_v", 2.0, 1e-4)

    def test_first_release_alone(self):
        lines = {"vsw": "vsw rstsw 0 pwl(0 1.8 150u 1.8 150.002u 0)"}
        result = run("calib_events.sp", lines=lines)
        self.assertFigure(result, "t_release_us", 150.001, 1e-3)
        self.assertFigure(result, "vr_error_mv", 0.0, 1e-3)

    def test_code_reads_each_pin_weight(self):
        # 0b10110101 = 181, half off
        pins = {7: 1, 6: 0, 5: 1, 4: 1, 3: 0, 2: 1, 1: 0, 0: 1}
        lines = {f"vc{bit}": f"vc{bit} code{bit} 0 {1.8 * level}" for bit, level in pins.items()}
        lines["vhalf"] = "vhalf half 0 0"
        result = run("calib_events.sp", lines=lines)
        self.assertFigure(result, "code", 181, 0)
        self.assertFigure(result, "half_on", 0, 0)

    def test_switch_never_opens(self):
        self.assertRefused(run("calib_events.sp", lines={"vsw": "vsw rstsw 0 1.8"}), "vr_error_mv")

    def test_run_ends_before_the_check(self):
        self.assertRefused(run("calib_events.sp", {"tstop": "380u"}), "vr_error_mv")

    def test_no_strobe(self):
        self.assertRefused(run("calib_events.sp", lines={"vclk": "vclk cmpclk 0 0"}), "vr_error_mv")

    def test_filter_not_a_number(self):
        self.assertRefused(run("calib_events.sp", {"garble": 1}), "vr_error_mv")

    def test_logic_rail_missing(self):
        self.assertRefused(run("calib_events.sp", lines={"vdd18": "* no logic rail"}), "vr_error_mv")


class HeldState(DeckTest):
    def test_hold_error_both_signs(self):
        for vf, vrefdac in ((1.2345, 1.2340), (1.2340, 1.2345)):
            with self.subTest(vf=vf, vrefdac=vrefdac):
                result = run("hold_pins.sp", {"vf": vf, "vrefdac": vrefdac})
                self.assertFigure(result, "hold_error_mv", 0.5, 1e-6)

    def test_code_and_half(self):
        for code, half in ((181, 1), (74, 0)):
            with self.subTest(code=code, half=half):
                result = run("hold_pins.sp", {"code": code, "half": half})
                self.assertFigure(result, "code", code, 0)
                self.assertFigure(result, "half_on", half, 0)

    def test_half_read_to_the_nearest_level(self):
        for level, half_on in ((0.9, 1), (0.1, 0)):
            with self.subTest(level=level):
                self.assertFigure(run("hold_pins.sp", {"half_level": level}), "half_on", half_on, 0)

    def test_code_at_the_typical_logic_level(self):
        self.assertFigure(run("hold_pins.sp", {"logic": 1.8, "code": 238}), "code", 238, 0)

    def test_pin_missing(self):
        self.assertRefused(run("hold_pins.sp", lines={"vc3": "* no code3"}), "hold_error_mv")

    def test_logic_rail_at_zero(self):
        self.assertRefused(run("hold_pins.sp", {"logic": 0}), "hold_error_mv")

    def test_node_missing(self):
        self.assertRefused(run("hold_pins.sp", lines={"vvf": "* no VF"}), "hold_error_mv")


if __name__ == "__main__":
    unittest.main()
