"""Tracking time constants of the track bench: 1/e returns of three offsets, and the slowest"""

import unittest

from tests.cases.ngspice_deck import DeckTest, run


class TrackingTimeConstant(DeckTest):
    def check(self, tau_vf, tau_tail, tau_sink, step_sign=1):
        result = run("track_rc.sp", {"tau_vf": tau_vf, "tau_tail": tau_tail, "tau_sink": tau_sink,
                                     "step_sign": step_sign})
        for name, tau in (("tau_vf_s", tau_vf), ("tau_tail_s", tau_tail), ("tau_sink_s", tau_sink)):
            self.assertFigure(result, name, tau, 0.02 * tau)
        self.assertFigure(result, "tau_s", max(tau_vf, tau_tail, tau_sink), 0.02 * max(tau_vf, tau_tail, tau_sink))
        for name, step_mv in (("vf_step_mv", 10), ("tail_step_mv", 5), ("sink_step_mv", 2)):
            self.assertFigure(result, name, step_sign * step_mv, 0.002 * step_mv)

    def test_slowest_on_each_node(self):
        for taus in ((2, 1, 0.5), (0.5, 2, 1), (1, 0.5, 2)):
            with self.subTest(taus=taus):
                self.check(*taus)

    def test_negative_step(self):
        self.check(0.5, 1, 2, step_sign=-1)
        self.check(2, 0.5, 1, step_sign=-1)

    def test_never_returns(self):
        # a 1e6 s node has not come back to 1/e within the 30 s run
        self.assertRefused(run("track_rc.sp", {"tau_tail": "1e6"}), "tau_s")

    def test_node_missing(self):
        self.assertRefused(run("track_rc.sp", {"garble": 1}), "tau_s")

    def test_offset_not_a_number(self):
        self.assertRefused(run("track_rc.sp", {"garble": 2}), "tau_s")

    def test_step_too_small(self):
        # 10 nV, as a charge step onto a node that is not in the circuit gives
        result = run("track_rc.sp", lines={"isink": "isink 0 sink pwl(0 0 10n 10p 1u 10p 1.01u 0)"})
        self.assertRefused(result, "tau_s")

    def test_no_step(self):
        result = run("track_rc.sp", lines={"isink": "isink 0 sink 0"})
        self.assertRefused(result, "tau_s")


if __name__ == "__main__":
    unittest.main()
