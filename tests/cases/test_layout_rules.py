"""NPC enclosure of poly contacts, on small drawings of known answer"""

import contextlib
import io
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from tests import layout_rules

CUT = 0.17


def drawing(npc_boxes, on_diff=False, contact=True):
    """One 0.17 um contact at the origin on a poly pad, with the NPC boxes given (um)"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")

    def box(layer, left, bottom, right, top_y):
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_y))

    box(layout_rules.DIFF if on_diff else layout_rules.POLY, -0.3, -0.3, CUT + 0.3, CUT + 0.3)
    if contact:
        box(layout_rules.LICON, 0, 0, CUT, CUT)
    for left, bottom, right, top_y in npc_boxes:
        box(layout_rules.NPC, left, bottom, right, top_y)
    return layout


def around(x_side, y_side):
    return (-x_side, -y_side, CUT + x_side, CUT + y_side)


class NpcEnclosure(unittest.TestCase):
    def test_enclosure_at_the_rule(self):
        self.assertEqual(layout_rules.npc_misses(drawing([around(0.1, 0.1)])), (1, 0))

    def test_one_side_short_by_five_nanometres(self):
        left, bottom, right, top_y = around(0.1, 0.1)
        self.assertEqual(layout_rules.npc_misses(drawing([(left, bottom, right - 0.005, top_y)])),
                         (1, 1))

    def test_the_generators_gate_contact(self):
        # NPC 0.06 um past the cut left and right, 0.09 um below and above
        self.assertEqual(layout_rules.npc_misses(drawing([around(0.06, 0.09)])), (1, 4))

    def test_no_npc(self):
        self.assertEqual(layout_rules.npc_misses(drawing([])), (1, 1))

    def test_two_abutting_boxes_enclose_together(self):
        left, bottom, right, top_y = around(0.1, 0.1)
        middle = CUT / 2
        boxes = [(left, bottom, middle, top_y), (middle, bottom, right, top_y)]
        self.assertEqual(layout_rules.npc_misses(drawing(boxes)), (1, 0))

    def test_contact_on_diffusion_is_not_judged(self):
        self.assertEqual(layout_rules.npc_misses(drawing([], on_diff=True)), (0, 0))


def quiet_main(paths):
    """The command's exit status and what it printed"""
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = layout_rules.main(paths)
    return status, printed.getvalue()


class Command(unittest.TestCase):
    def write(self, folder, name, layout):
        path = str(Path(folder) / name)
        layout.write(path)
        return path

    def test_met_and_missed(self):
        with tempfile.TemporaryDirectory() as folder:
            good = self.write(folder, "good.gds", drawing([around(0.1, 0.1)]))
            short = self.write(folder, "short.gds", drawing([around(0.06, 0.09)]))
            self.assertEqual(quiet_main([good]), (0, f"{good}: licon.15 met, 0 misses over 1 "
                                                        "contacts on poly\n"))
            for paths in ([good, short], [short, good]):
                status, printed = quiet_main(paths)
                self.assertEqual(status, 1)
                self.assertIn(f"{short}: licon.15 MISSED, 4 misses over 1 contacts on poly",
                              printed)

    def test_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            bare = self.write(folder, "bare.gds", drawing([], contact=False))
            good = self.write(folder, "good.gds", drawing([around(0.1, 0.1)]))
            self.assertEqual(quiet_main([bare]),
                             (1, f"{bare}: licon.15 not checked: no contact on poly\n"))
            status, printed = quiet_main([str(Path(folder) / "missing.gds"), good])
            self.assertEqual(status, 1)
            self.assertIn("missing.gds: licon.15 not checked", printed)
            self.assertEqual(quiet_main([]), (1, "licon.15 not checked: no drawing given\n"))


if __name__ == "__main__":
    unittest.main()
