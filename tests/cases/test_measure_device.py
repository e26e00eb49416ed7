"""Device voltage excess over the kit ratings, on kit-named MOS with known terminal waves"""

import re
import tempfile
import unittest
from pathlib import Path

from benches.measure import device_excess
from tests.cases.ngspice_deck import DeckTest, run

SAVE_ALL = ".include"


def worst_line(result):
    match = re.search(r"(?m)^device worst 1: (\S+) (\S+) ", result.output)
    return (match[1], match[2]) if match else None


class DeviceExcess(DeckTest):
    def test_all_under_gives_the_margin(self):
        result = run("device_pairs.sp")
        self.assertFigure(result, "device_excess_v", -0.05, 1e-3)
        self.assertFigure(result, "device_count", 4, 0)

    def test_one_over_one_under_both_orders(self):
        # the 5 V pfet over with the 1.8 V nfet under, then the other way round
        cases = (({"gate5": 5.6, "gate18": 1.90}, 0.10, "m.x5.msky130_fd_pr__pfet_g5v0d10v5"),
                 ({"gate5": 5.45, "gate18": 2.10}, 0.12,
                  "m.xblock.x18a.msky130_fd_pr__nfet_01v8"))
        for params, expected, device in cases:
            with self.subTest(params=params):
                result = run("device_pairs.sp", params)
                self.assertFigure(result, "device_excess_v", expected, 1e-3)
                self.assertEqual(worst_line(result), (device, "gate-source"))

    def test_low_voltage_device_over_from_bulk_to_drain(self):
        result = run("device_pairs.sp", {"bulk18": -2.0})
        self.assertFigure(result, "device_excess_v", 0.12, 1e-3)
        self.assertEqual(worst_line(result), ("m.x18b.msky130_fd_pr__nfet_01v8", "drain-bulk"))

    def test_high_voltage_drain_to_source_has_its_own_rating(self):
        # 10.7 V drain to source is 0.2 V over 10.5 V, while the gate sits 5.35 V from each side
        result = run("device_pairs.sp", {"ds5": 10.7})
        self.assertFigure(result, "device_excess_v", 0.2, 1e-3)
        self.assertEqual(worst_line(result), ("m.x5ds.msky130_fd_pr__pfet_g5v0d10v5", "drain-source"))

    def test_node_not_saved(self):
        lines = {SAVE_ALL: "save g5 s5 d5"}
        self.assertRefused(run("device_pairs.sp", lines=lines), "device_excess_v")

    def test_device_of_unknown_kind(self):
        lines = {"msky130_fd_pr__nfet_01v8": "mmystery d g s b nlow w=1u l=1u"}
        self.assertRefused(run("device_pairs.sp", lines=lines), "device_excess_v")

    def test_no_device(self):
        lines = {"x5": "* none", "xblock": "* none", "x18b": "* none", "x5ds": "* none"}
        self.assertRefused(run("device_pairs.sp", lines=lines), "device_excess_v")

    def test_missing_listing_or_waves(self):
        with tempfile.TemporaryDirectory() as folder:
            raw = Path(folder) / "waves.raw"
            raw.write_bytes(b"Title: none\nPlotname: Transient Analysis\nBinary:\n")
            self.assertEqual(device_excess.main([str(Path(folder) / "none.txt"), str(raw)]), 1)
            listing = Path(folder) / "listing.txt"
            listing.write_text("  1 : m.x1.msky130_fd_pr__nfet_01v8 a b 0 0 nlow\n")
            self.assertEqual(device_excess.main([str(listing), str(Path(folder) / "none.raw")]), 1)

    def test_cut_device_line(self):
        with tempfile.TemporaryDirectory() as folder:
            listing = Path(folder) / "listing.txt"
            listing.write_text("  1 : m.x1.msky130_fd_pr__nfet_01v8 a b\n")
            with self.assertRaises(device_excess.MeasureError):
                device_excess.read_devices(listing)


if __name__ == "__main__":
    unittest.main()
